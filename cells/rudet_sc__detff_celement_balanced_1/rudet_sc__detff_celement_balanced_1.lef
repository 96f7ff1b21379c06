VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_celement_balanced_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_celement_balanced_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.985 0.745 10.715 0.825 ;
      LAYER met1 ;
        RECT 9.985 0.825 11.125 0.995 ;
      LAYER met1 ;
        RECT 9.985 0.995 10.715 1.075 ;
      LAYER met1 ;
        RECT 9.985 1.075 10.255 1.530 ;
      LAYER met1 ;
        RECT 10.035 1.530 10.205 1.735 ;
      LAYER met1 ;
        RECT 11.825 1.655 12.095 1.735 ;
      LAYER met1 ;
        RECT 10.035 1.735 12.095 1.905 ;
      LAYER met1 ;
        RECT 11.825 1.905 12.095 1.985 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.075 0.735 3.365 0.825 ;
      LAYER met1 ;
        RECT 2.215 0.825 3.365 0.995 ;
      LAYER met1 ;
        RECT 2.215 0.995 2.385 1.200 ;
      LAYER met1 ;
        RECT 3.075 0.995 3.365 1.085 ;
      LAYER met1 ;
        RECT 2.165 1.200 2.435 1.985 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 25.155 0.745 25.445 0.825 ;
      LAYER met1 ;
        RECT 24.755 0.825 25.445 0.995 ;
      LAYER met1 ;
        RECT 25.155 0.995 25.445 1.995 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 25.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 25.760 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.635 0.315 2.805 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 25.760 0.085 ;
      RECT 1.265 0.085 1.495 0.820 ;
      RECT 4.945 0.085 5.175 0.750 ;
      RECT 6.785 0.085 7.015 0.820 ;
      RECT 8.625 0.085 8.855 0.820 ;
      RECT 15.985 0.085 16.215 0.820 ;
      RECT 17.825 0.085 18.055 0.820 ;
      RECT 20.585 0.085 20.815 0.750 ;
      RECT 24.265 0.085 24.495 0.750 ;
      RECT 3.120 0.355 3.320 0.380 ;
      RECT 4.040 0.355 4.240 0.380 ;
      RECT 5.880 0.355 6.080 0.380 ;
      RECT 10.020 0.355 10.680 0.380 ;
      RECT 11.400 0.355 11.600 0.380 ;
      RECT 12.780 0.355 13.440 0.380 ;
      RECT 14.160 0.355 14.360 0.380 ;
      RECT 22.440 0.355 22.640 0.380 ;
      RECT 25.200 0.355 25.400 0.380 ;
      RECT 3.105 0.380 3.335 1.025 ;
      RECT 4.025 0.380 4.255 1.025 ;
      RECT 5.865 0.380 6.095 1.025 ;
      RECT 10.020 0.380 10.695 0.795 ;
      RECT 11.385 0.380 11.615 2.175 ;
      RECT 12.780 0.380 13.455 0.555 ;
      RECT 14.145 0.380 14.375 2.225 ;
      RECT 21.505 0.380 21.735 0.750 ;
      RECT 22.425 0.380 22.655 1.025 ;
      RECT 25.185 0.380 25.415 2.350 ;
      RECT 2.185 0.450 2.415 0.810 ;
      RECT 7.705 0.450 7.935 0.795 ;
      RECT 9.545 0.450 9.775 1.720 ;
      RECT 12.305 0.450 12.535 1.025 ;
      RECT 15.065 0.450 15.295 0.810 ;
      RECT 16.905 0.450 17.135 0.795 ;
      RECT 18.745 0.450 18.975 1.025 ;
      RECT 19.665 0.450 19.895 0.795 ;
      RECT 23.345 0.450 23.575 1.025 ;
      RECT 12.780 0.555 12.980 1.720 ;
      RECT 13.225 0.555 13.455 0.750 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 1.725 0.795 1.955 1.720 ;
      RECT 3.565 0.795 3.795 1.480 ;
      RECT 5.405 0.795 5.635 1.480 ;
      RECT 7.245 0.795 7.475 1.480 ;
      RECT 7.705 0.795 8.395 1.025 ;
      RECT 9.085 0.795 9.315 1.345 ;
      RECT 10.005 0.795 10.695 1.025 ;
      RECT 11.845 0.795 12.075 1.345 ;
      RECT 13.685 0.795 13.915 1.345 ;
      RECT 16.445 0.795 16.675 1.345 ;
      RECT 16.905 0.795 17.595 1.025 ;
      RECT 18.285 0.795 18.515 1.935 ;
      RECT 19.205 0.795 19.895 1.025 ;
      RECT 20.125 0.795 20.355 1.345 ;
      RECT 21.965 0.795 22.195 1.345 ;
      RECT 22.885 0.795 23.115 1.345 ;
      RECT 23.805 0.795 24.035 1.345 ;
      RECT 2.185 0.810 2.860 0.820 ;
      RECT 15.065 0.810 15.740 0.820 ;
      RECT 2.200 0.820 2.860 0.975 ;
      RECT 15.080 0.820 15.740 1.010 ;
      RECT 2.200 0.975 2.875 1.010 ;
      RECT 10.925 0.975 11.155 1.480 ;
      RECT 14.605 0.975 14.835 1.480 ;
      RECT 21.045 0.975 21.275 1.480 ;
      RECT 24.725 0.975 24.955 1.480 ;
      RECT 2.645 1.010 2.875 1.480 ;
      RECT 15.540 1.010 15.740 1.250 ;
      RECT 8.180 1.025 8.380 1.720 ;
      RECT 10.005 1.025 10.235 1.480 ;
      RECT 2.185 1.250 2.415 2.350 ;
      RECT 15.065 1.250 15.295 2.225 ;
      RECT 15.525 1.250 15.755 1.935 ;
      RECT 12.305 1.485 12.535 1.720 ;
      RECT 0.345 1.550 0.575 2.635 ;
      RECT 1.265 1.550 1.495 1.720 ;
      RECT 6.785 1.550 7.015 2.635 ;
      RECT 7.705 1.550 7.935 1.720 ;
      RECT 8.625 1.550 8.855 2.635 ;
      RECT 10.465 1.550 10.695 1.720 ;
      RECT 13.225 1.550 13.455 1.935 ;
      RECT 15.985 1.550 16.215 2.635 ;
      RECT 16.905 1.550 17.135 1.705 ;
      RECT 17.825 1.550 18.055 2.635 ;
      RECT 18.745 1.550 18.975 1.705 ;
      RECT 19.665 1.550 19.895 1.935 ;
      RECT 23.345 1.550 23.575 1.705 ;
      RECT 3.105 1.610 3.335 1.720 ;
      RECT 4.945 1.610 5.175 2.635 ;
      RECT 5.865 1.610 6.095 1.705 ;
      RECT 20.585 1.610 20.815 2.635 ;
      RECT 21.505 1.610 21.735 2.350 ;
      RECT 22.425 1.610 22.655 1.705 ;
      RECT 24.265 1.610 24.495 2.635 ;
      RECT 4.025 1.705 4.715 1.720 ;
      RECT 5.865 1.705 6.555 1.935 ;
      RECT 9.085 1.705 9.315 1.935 ;
      RECT 11.845 1.705 12.075 1.720 ;
      RECT 13.685 1.705 13.915 1.935 ;
      RECT 16.445 1.705 17.595 1.935 ;
      RECT 18.745 1.705 19.435 1.935 ;
      RECT 20.125 1.705 20.355 1.935 ;
      RECT 21.965 1.705 22.655 1.935 ;
      RECT 22.885 1.705 23.575 1.935 ;
      RECT 23.805 1.705 24.035 1.935 ;
      RECT 1.265 1.720 1.955 1.920 ;
      RECT 3.105 1.720 4.715 1.920 ;
      RECT 7.705 1.720 8.380 1.920 ;
      RECT 9.545 1.720 10.695 1.920 ;
      RECT 11.845 1.720 12.980 1.920 ;
      RECT 1.725 1.920 1.955 1.935 ;
      RECT 3.105 1.920 3.335 2.350 ;
      RECT 4.025 1.920 4.715 1.935 ;
      RECT 9.545 1.920 9.775 1.935 ;
      RECT 11.845 1.920 12.075 1.935 ;
      RECT 12.305 1.920 12.535 2.175 ;
      RECT 5.865 1.935 6.095 2.350 ;
      RECT 9.100 1.935 9.300 2.175 ;
      RECT 13.700 1.935 13.900 2.175 ;
      RECT 18.300 1.935 18.500 2.175 ;
      RECT 20.140 1.935 20.340 2.175 ;
      RECT 22.425 1.935 22.655 2.175 ;
      RECT 23.820 1.935 24.020 2.175 ;
      RECT 9.100 2.175 11.615 2.225 ;
      RECT 12.305 2.175 13.900 2.225 ;
      RECT 18.300 2.175 20.340 2.375 ;
      RECT 22.425 2.175 24.020 2.350 ;
      RECT 9.100 2.225 11.600 2.375 ;
      RECT 12.320 2.225 13.900 2.375 ;
      RECT 22.440 2.350 24.020 2.375 ;
      RECT 0.000 2.635 25.760 2.805 ;
    LAYER met1 ;
      RECT 4.915 0.735 5.665 1.085 ;
      RECT 5.835 0.735 6.585 1.085 ;
      RECT 11.815 0.735 12.105 1.085 ;
      RECT 12.735 0.735 13.935 1.085 ;
      RECT 15.955 0.735 16.245 0.825 ;
      RECT 16.415 0.735 16.705 1.085 ;
      RECT 17.795 0.735 18.545 1.085 ;
      RECT 20.095 0.735 20.385 1.085 ;
      RECT 21.935 0.735 22.225 1.085 ;
      RECT 22.395 0.735 22.685 1.085 ;
      RECT 22.855 0.735 23.145 1.085 ;
      RECT 23.775 0.735 24.525 1.085 ;
      RECT 0.785 0.745 1.055 1.200 ;
      RECT 1.695 0.745 1.985 1.995 ;
      RECT 3.535 0.745 3.825 1.995 ;
      RECT 4.005 0.745 4.275 1.075 ;
      RECT 7.225 0.745 7.495 1.280 ;
      RECT 7.685 0.745 8.415 0.825 ;
      RECT 9.065 0.745 9.335 0.825 ;
      RECT 9.525 0.745 9.795 1.200 ;
      RECT 11.365 0.745 11.635 1.530 ;
      RECT 12.285 0.745 12.555 1.075 ;
      RECT 14.125 0.745 14.395 0.825 ;
      RECT 16.885 0.745 17.615 1.075 ;
      RECT 18.715 0.745 19.005 1.645 ;
      RECT 19.185 0.745 19.915 1.075 ;
      RECT 23.325 0.745 23.595 1.075 ;
      RECT 7.685 0.825 9.335 0.995 ;
      RECT 14.125 0.825 16.245 0.995 ;
      RECT 20.615 0.825 21.705 0.995 ;
      RECT 7.685 0.995 8.415 1.075 ;
      RECT 9.065 0.995 9.335 1.075 ;
      RECT 14.125 0.995 14.395 1.530 ;
      RECT 15.955 0.995 16.245 1.085 ;
      RECT 20.615 0.995 20.785 1.280 ;
      RECT 21.535 0.995 21.705 1.280 ;
      RECT 4.055 1.075 4.225 1.645 ;
      RECT 12.335 1.075 12.505 1.645 ;
      RECT 16.935 1.075 17.105 1.655 ;
      RECT 19.235 1.075 19.405 1.280 ;
      RECT 23.375 1.075 23.545 1.280 ;
      RECT 5.375 1.085 5.665 1.530 ;
      RECT 5.895 1.085 6.065 1.655 ;
      RECT 18.255 1.085 18.545 1.530 ;
      RECT 10.895 1.190 11.185 1.540 ;
      RECT 14.575 1.190 14.865 1.540 ;
      RECT 21.015 1.190 21.305 1.540 ;
      RECT 0.775 1.200 1.065 1.645 ;
      RECT 2.615 1.200 2.905 1.645 ;
      RECT 9.515 1.200 9.805 1.995 ;
      RECT 15.045 1.200 15.315 1.735 ;
      RECT 15.495 1.200 15.785 1.645 ;
      RECT 24.705 1.200 24.975 1.530 ;
      RECT 7.225 1.280 7.905 1.450 ;
      RECT 19.235 1.280 20.785 1.450 ;
      RECT 21.535 1.280 23.545 1.450 ;
      RECT 7.225 1.450 7.495 1.530 ;
      RECT 7.735 1.450 7.905 1.645 ;
      RECT 18.265 1.530 18.535 1.985 ;
      RECT 24.755 1.530 24.925 1.735 ;
      RECT 0.775 1.645 1.525 1.995 ;
      RECT 2.615 1.645 3.365 1.995 ;
      RECT 3.995 1.645 4.745 1.995 ;
      RECT 7.675 1.645 8.425 1.735 ;
      RECT 12.275 1.645 13.025 1.995 ;
      RECT 13.195 1.645 13.485 1.995 ;
      RECT 15.495 1.645 16.695 1.655 ;
      RECT 18.715 1.645 19.455 1.995 ;
      RECT 19.635 1.645 19.925 1.995 ;
      RECT 20.095 1.645 20.845 1.995 ;
      RECT 21.935 1.645 22.685 1.995 ;
      RECT 22.855 1.645 23.605 1.995 ;
      RECT 5.845 1.655 6.575 1.985 ;
      RECT 9.065 1.655 9.335 1.735 ;
      RECT 13.665 1.655 13.935 1.735 ;
      RECT 15.495 1.655 17.615 1.985 ;
      RECT 23.785 1.655 24.055 1.735 ;
      RECT 7.675 1.735 9.335 1.905 ;
      RECT 13.665 1.735 15.315 1.905 ;
      RECT 23.785 1.735 24.925 1.905 ;
      RECT 7.675 1.905 8.425 1.995 ;
      RECT 9.065 1.905 9.335 1.985 ;
      RECT 13.665 1.905 13.935 1.985 ;
      RECT 15.045 1.905 15.315 1.985 ;
      RECT 23.785 1.905 24.055 1.985 ;
      RECT 15.495 1.985 16.695 1.995 ;
    LAYER met2 ;
      RECT 3.135 0.370 5.605 0.540 ;
      RECT 5.895 0.370 12.045 0.540 ;
      RECT 16.015 0.370 18.485 0.540 ;
      RECT 19.235 0.370 24.005 0.540 ;
      RECT 3.135 0.540 3.305 0.735 ;
      RECT 5.435 0.540 5.605 0.735 ;
      RECT 5.895 0.540 6.065 0.735 ;
      RECT 11.875 0.540 12.045 0.735 ;
      RECT 16.015 0.540 16.185 0.735 ;
      RECT 18.315 0.540 18.485 0.735 ;
      RECT 19.235 0.540 19.405 1.280 ;
      RECT 23.835 0.540 24.005 0.735 ;
      RECT 3.075 0.735 3.365 1.085 ;
      RECT 4.915 0.735 5.665 1.085 ;
      RECT 5.835 0.735 6.585 1.085 ;
      RECT 11.815 0.735 12.105 0.825 ;
      RECT 12.735 0.735 13.485 0.825 ;
      RECT 15.955 0.735 16.245 1.085 ;
      RECT 16.415 0.735 16.705 0.825 ;
      RECT 17.795 0.735 18.545 1.085 ;
      RECT 20.095 0.735 20.385 0.825 ;
      RECT 21.935 0.735 22.225 0.825 ;
      RECT 22.395 0.735 22.685 1.085 ;
      RECT 22.855 0.735 23.145 1.085 ;
      RECT 23.775 0.735 24.525 1.085 ;
      RECT 11.815 0.825 13.485 0.995 ;
      RECT 16.415 0.825 17.105 0.995 ;
      RECT 20.095 0.825 22.225 0.995 ;
      RECT 11.815 0.995 12.105 1.085 ;
      RECT 12.735 0.995 13.485 1.085 ;
      RECT 16.415 0.995 16.705 1.085 ;
      RECT 16.935 0.995 17.105 1.280 ;
      RECT 20.095 0.995 20.385 1.085 ;
      RECT 21.535 0.995 21.705 1.735 ;
      RECT 21.935 0.995 22.225 1.085 ;
      RECT 22.455 1.085 22.625 1.645 ;
      RECT 22.915 1.085 23.085 1.280 ;
      RECT 1.695 1.190 1.985 1.280 ;
      RECT 3.535 1.190 3.825 1.280 ;
      RECT 10.895 1.190 11.185 1.280 ;
      RECT 14.575 1.190 14.865 1.280 ;
      RECT 18.715 1.190 19.005 1.280 ;
      RECT 21.015 1.190 21.305 1.280 ;
      RECT 25.155 1.190 25.445 1.280 ;
      RECT 1.695 1.280 3.825 1.450 ;
      RECT 6.815 1.280 14.865 1.450 ;
      RECT 16.935 1.280 19.005 1.450 ;
      RECT 19.235 1.280 21.305 1.450 ;
      RECT 22.915 1.280 25.445 1.450 ;
      RECT 1.695 1.450 1.985 1.995 ;
      RECT 3.535 1.450 3.825 1.995 ;
      RECT 6.815 1.450 6.985 2.190 ;
      RECT 10.895 1.450 11.185 1.540 ;
      RECT 14.575 1.450 14.865 1.540 ;
      RECT 18.715 1.450 19.005 1.995 ;
      RECT 19.235 1.450 19.405 2.190 ;
      RECT 21.015 1.450 21.305 1.540 ;
      RECT 25.155 1.450 25.445 1.995 ;
      RECT 0.775 1.645 1.525 1.995 ;
      RECT 2.615 1.645 3.365 1.995 ;
      RECT 3.995 1.645 4.745 1.995 ;
      RECT 7.675 1.645 8.425 1.995 ;
      RECT 9.515 1.645 9.805 1.735 ;
      RECT 12.275 1.645 13.025 1.735 ;
      RECT 13.195 1.645 13.485 1.735 ;
      RECT 15.495 1.645 16.245 1.735 ;
      RECT 19.635 1.645 19.925 1.995 ;
      RECT 20.095 1.645 20.845 1.735 ;
      RECT 21.935 1.645 22.685 1.995 ;
      RECT 22.855 1.645 23.605 1.995 ;
      RECT 9.515 1.735 13.025 1.905 ;
      RECT 13.195 1.735 16.245 1.905 ;
      RECT 20.095 1.735 21.705 1.905 ;
      RECT 9.515 1.905 9.805 1.995 ;
      RECT 12.275 1.905 13.025 1.995 ;
      RECT 13.195 1.905 13.485 1.995 ;
      RECT 15.495 1.905 16.245 1.995 ;
      RECT 20.095 1.905 20.845 1.995 ;
      RECT 0.835 1.995 1.005 2.190 ;
      RECT 2.675 1.995 2.845 2.190 ;
      RECT 4.055 1.995 4.225 2.190 ;
      RECT 7.735 1.995 7.905 2.190 ;
      RECT 19.695 1.995 19.865 2.190 ;
      RECT 23.375 1.995 23.545 2.190 ;
      RECT 0.835 2.190 2.845 2.360 ;
      RECT 4.055 2.190 6.985 2.360 ;
      RECT 7.735 2.190 19.405 2.360 ;
      RECT 19.695 2.190 23.545 2.360 ;
  END
END rudet_sc__detff_celement_balanced_1

END LIBRARY
