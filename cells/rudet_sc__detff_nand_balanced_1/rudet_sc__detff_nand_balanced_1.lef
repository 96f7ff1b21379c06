VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_nand_balanced_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_nand_balanced_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.600 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.365 0.745 11.635 0.825 ;
      LAYER met1 ;
        RECT 11.365 0.825 12.045 0.995 ;
      LAYER met1 ;
        RECT 11.365 0.995 11.635 1.530 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 19.185 0.745 19.455 0.825 ;
      LAYER met1 ;
        RECT 20.565 0.745 20.835 0.825 ;
      LAYER met1 ;
        RECT 19.185 0.825 20.835 0.995 ;
      LAYER met1 ;
        RECT 19.185 0.995 19.455 1.075 ;
      LAYER met1 ;
        RECT 20.565 0.995 20.835 1.530 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 26.995 0.745 27.285 0.825 ;
      LAYER met1 ;
        RECT 26.595 0.825 27.285 0.995 ;
      LAYER met1 ;
        RECT 26.995 0.995 27.285 1.995 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 27.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 27.600 2.960 ;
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
      RECT 0.000 -0.085 27.600 0.085 ;
      RECT 0.345 0.085 0.575 0.820 ;
      RECT 2.185 0.085 2.415 0.820 ;
      RECT 4.025 0.085 4.255 0.820 ;
      RECT 5.865 0.085 6.095 0.820 ;
      RECT 13.225 0.085 13.455 0.750 ;
      RECT 15.985 0.085 16.215 0.750 ;
      RECT 18.745 0.085 18.975 0.750 ;
      RECT 22.425 0.085 22.655 0.820 ;
      RECT 25.185 0.085 25.415 0.750 ;
      RECT 6.800 0.355 7.920 0.450 ;
      RECT 10.480 0.355 10.680 0.380 ;
      RECT 11.400 0.355 11.600 0.380 ;
      RECT 12.320 0.355 12.520 0.380 ;
      RECT 15.080 0.355 15.740 0.380 ;
      RECT 17.840 0.355 18.500 0.380 ;
      RECT 19.680 0.355 20.340 0.380 ;
      RECT 20.600 0.355 20.800 0.380 ;
      RECT 21.520 0.355 21.720 0.380 ;
      RECT 27.040 0.355 27.240 0.380 ;
      RECT 10.465 0.380 10.695 1.025 ;
      RECT 11.385 0.380 11.615 2.225 ;
      RECT 12.305 0.380 12.535 1.025 ;
      RECT 14.145 0.380 14.375 0.750 ;
      RECT 15.065 0.380 15.740 0.555 ;
      RECT 16.905 0.380 17.135 0.750 ;
      RECT 17.825 0.380 18.500 0.555 ;
      RECT 19.665 0.380 20.340 0.555 ;
      RECT 20.585 0.380 20.815 1.480 ;
      RECT 21.505 0.380 21.735 1.025 ;
      RECT 26.105 0.380 26.335 0.750 ;
      RECT 27.025 0.380 27.255 2.350 ;
      RECT 1.265 0.450 1.495 0.795 ;
      RECT 3.105 0.450 3.335 0.795 ;
      RECT 4.945 0.450 5.175 0.795 ;
      RECT 6.785 0.450 7.935 0.555 ;
      RECT 8.625 0.450 8.855 0.810 ;
      RECT 9.545 0.450 9.775 1.025 ;
      RECT 23.345 0.450 23.575 0.795 ;
      RECT 6.785 0.555 7.015 0.795 ;
      RECT 7.705 0.555 7.935 0.820 ;
      RECT 15.065 0.555 15.295 0.750 ;
      RECT 15.540 0.555 15.740 1.250 ;
      RECT 17.825 0.555 18.055 0.750 ;
      RECT 18.300 0.555 18.500 1.250 ;
      RECT 19.665 0.555 19.895 0.750 ;
      RECT 20.140 0.555 20.340 1.250 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 1.265 0.795 1.955 1.025 ;
      RECT 2.645 0.795 2.875 1.480 ;
      RECT 3.105 0.795 3.795 1.935 ;
      RECT 4.485 0.795 4.715 1.480 ;
      RECT 4.945 0.795 5.635 1.025 ;
      RECT 6.325 0.795 6.555 1.480 ;
      RECT 6.785 0.795 7.475 1.025 ;
      RECT 8.165 0.795 8.395 1.480 ;
      RECT 10.005 0.795 10.235 1.345 ;
      RECT 10.925 0.795 11.155 1.480 ;
      RECT 12.765 0.795 12.995 1.025 ;
      RECT 13.685 0.795 13.915 1.480 ;
      RECT 14.605 0.795 14.835 1.345 ;
      RECT 16.445 0.795 16.675 1.345 ;
      RECT 19.205 0.795 19.435 1.345 ;
      RECT 21.045 0.795 21.275 1.480 ;
      RECT 21.965 0.795 22.195 1.480 ;
      RECT 22.885 0.795 23.115 1.480 ;
      RECT 23.345 0.795 24.035 1.025 ;
      RECT 25.645 0.795 25.875 1.480 ;
      RECT 8.625 0.810 9.300 0.820 ;
      RECT 8.640 0.820 9.300 1.010 ;
      RECT 11.845 0.975 12.075 1.480 ;
      RECT 17.365 0.975 17.595 1.480 ;
      RECT 26.565 0.975 26.795 1.480 ;
      RECT 9.100 1.010 9.300 1.705 ;
      RECT 5.420 1.025 5.620 1.720 ;
      RECT 6.785 1.025 7.015 1.935 ;
      RECT 12.780 1.025 12.980 1.720 ;
      RECT 23.805 1.025 24.035 1.345 ;
      RECT 8.625 1.250 8.855 1.935 ;
      RECT 15.525 1.250 15.755 1.720 ;
      RECT 18.285 1.250 18.515 1.720 ;
      RECT 20.125 1.250 20.355 1.480 ;
      RECT 25.185 1.250 25.415 2.350 ;
      RECT 20.140 1.480 20.340 1.720 ;
      RECT 20.600 1.480 20.800 1.720 ;
      RECT 10.465 1.485 10.695 1.705 ;
      RECT 12.305 1.485 12.535 1.720 ;
      RECT 13.225 1.485 13.455 2.225 ;
      RECT 14.145 1.485 14.375 2.635 ;
      RECT 15.065 1.485 15.295 1.720 ;
      RECT 15.985 1.485 16.215 1.705 ;
      RECT 16.905 1.485 17.135 2.635 ;
      RECT 17.825 1.485 18.055 1.720 ;
      RECT 0.345 1.550 0.575 2.635 ;
      RECT 1.265 1.550 1.495 1.705 ;
      RECT 2.185 1.550 2.415 2.635 ;
      RECT 4.025 1.550 4.255 2.635 ;
      RECT 4.945 1.550 5.175 1.720 ;
      RECT 5.865 1.550 6.095 2.635 ;
      RECT 7.705 1.550 7.935 1.705 ;
      RECT 9.545 1.550 9.775 1.920 ;
      RECT 23.345 1.550 23.575 2.635 ;
      RECT 24.265 1.550 24.495 1.705 ;
      RECT 18.745 1.610 18.975 2.635 ;
      RECT 19.665 1.610 19.895 1.720 ;
      RECT 21.505 1.610 21.735 1.720 ;
      RECT 22.425 1.610 22.655 2.350 ;
      RECT 26.105 1.610 26.335 2.635 ;
      RECT 1.265 1.705 1.955 1.935 ;
      RECT 7.245 1.705 7.935 1.935 ;
      RECT 9.085 1.705 9.315 1.935 ;
      RECT 10.005 1.705 10.695 1.935 ;
      RECT 14.605 1.705 14.835 1.720 ;
      RECT 15.985 1.705 16.675 1.935 ;
      RECT 24.265 1.705 24.955 1.935 ;
      RECT 4.945 1.720 5.620 1.920 ;
      RECT 12.305 1.720 12.980 1.920 ;
      RECT 14.605 1.720 15.755 1.920 ;
      RECT 17.825 1.720 18.515 1.920 ;
      RECT 19.665 1.720 20.340 1.920 ;
      RECT 20.600 1.720 21.735 1.920 ;
      RECT 9.560 1.920 9.760 2.175 ;
      RECT 12.305 1.920 12.535 2.225 ;
      RECT 14.605 1.920 14.835 1.935 ;
      RECT 15.065 1.920 15.295 2.225 ;
      RECT 15.525 1.920 15.755 1.935 ;
      RECT 17.825 1.920 18.055 2.225 ;
      RECT 18.285 1.920 18.515 1.935 ;
      RECT 19.665 1.920 19.895 2.350 ;
      RECT 21.505 1.920 21.735 2.350 ;
      RECT 6.800 1.935 7.000 2.175 ;
      RECT 10.465 1.935 10.695 2.225 ;
      RECT 15.985 1.935 16.215 2.225 ;
      RECT 6.800 2.175 9.760 2.375 ;
      RECT 0.000 2.635 27.600 2.805 ;
    LAYER met1 ;
      RECT 1.235 0.735 2.905 1.085 ;
      RECT 9.515 0.735 9.805 1.085 ;
      RECT 9.975 0.735 10.265 1.085 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 12.275 0.735 12.565 1.085 ;
      RECT 12.735 0.735 13.485 1.085 ;
      RECT 13.655 0.735 13.945 1.280 ;
      RECT 14.115 0.735 14.865 1.085 ;
      RECT 21.015 0.735 21.305 1.540 ;
      RECT 21.935 0.735 22.225 1.540 ;
      RECT 22.395 0.735 23.145 1.085 ;
      RECT 24.235 0.735 24.985 1.085 ;
      RECT 25.155 0.735 25.445 1.985 ;
      RECT 0.785 0.745 1.055 1.200 ;
      RECT 3.085 0.745 3.815 1.200 ;
      RECT 4.455 0.745 4.745 1.995 ;
      RECT 4.925 0.745 5.655 0.825 ;
      RECT 6.305 0.745 6.575 0.825 ;
      RECT 6.765 0.745 7.495 1.075 ;
      RECT 8.145 0.745 8.415 0.825 ;
      RECT 10.905 0.745 11.175 1.280 ;
      RECT 16.425 0.745 16.695 0.825 ;
      RECT 21.485 0.745 21.755 1.075 ;
      RECT 23.315 0.745 24.065 1.540 ;
      RECT 25.625 0.745 25.895 1.200 ;
      RECT 4.925 0.825 6.575 0.995 ;
      RECT 8.145 0.825 9.285 0.995 ;
      RECT 15.095 0.825 18.945 0.995 ;
      RECT 4.925 0.995 5.655 1.075 ;
      RECT 6.305 0.995 6.575 1.530 ;
      RECT 8.145 0.995 8.415 1.530 ;
      RECT 9.115 0.995 9.285 1.280 ;
      RECT 15.095 0.995 15.265 1.645 ;
      RECT 16.425 0.995 16.695 1.075 ;
      RECT 18.775 0.995 18.945 1.280 ;
      RECT 6.765 1.075 7.035 1.985 ;
      RECT 21.535 1.075 21.705 1.735 ;
      RECT 1.295 1.085 1.465 1.655 ;
      RECT 2.615 1.085 2.905 1.530 ;
      RECT 22.855 1.085 23.145 1.530 ;
      RECT 24.295 1.085 24.465 1.655 ;
      RECT 8.595 1.190 8.885 1.985 ;
      RECT 11.815 1.190 12.105 1.280 ;
      RECT 17.335 1.190 17.625 1.540 ;
      RECT 17.795 1.190 18.085 1.735 ;
      RECT 20.095 1.190 20.385 1.540 ;
      RECT 0.775 1.200 1.065 1.645 ;
      RECT 3.085 1.200 3.825 1.645 ;
      RECT 15.505 1.200 15.775 1.280 ;
      RECT 18.255 1.200 18.545 1.995 ;
      RECT 25.615 1.200 25.905 1.995 ;
      RECT 26.535 1.200 26.825 1.645 ;
      RECT 9.115 1.280 11.175 1.450 ;
      RECT 11.815 1.280 13.945 1.450 ;
      RECT 15.505 1.280 17.105 1.450 ;
      RECT 18.775 1.280 19.865 1.450 ;
      RECT 10.905 1.450 11.175 1.530 ;
      RECT 11.815 1.450 12.105 1.540 ;
      RECT 13.655 1.450 13.945 1.540 ;
      RECT 15.505 1.450 15.775 1.985 ;
      RECT 16.935 1.450 17.105 1.735 ;
      RECT 19.695 1.450 19.865 1.735 ;
      RECT 10.955 1.530 11.125 1.735 ;
      RECT 0.315 1.645 1.065 1.995 ;
      RECT 3.085 1.645 4.285 1.995 ;
      RECT 7.215 1.645 7.955 1.995 ;
      RECT 9.055 1.645 9.345 1.735 ;
      RECT 9.975 1.645 10.725 1.735 ;
      RECT 12.735 1.645 13.025 1.735 ;
      RECT 15.035 1.645 15.325 1.995 ;
      RECT 15.955 1.645 16.705 1.995 ;
      RECT 26.075 1.645 26.825 1.995 ;
      RECT 1.245 1.655 1.975 1.985 ;
      RECT 13.205 1.655 13.475 1.735 ;
      RECT 14.585 1.655 14.855 1.735 ;
      RECT 22.405 1.655 22.675 1.735 ;
      RECT 24.245 1.655 24.975 1.985 ;
      RECT 9.055 1.735 10.725 1.905 ;
      RECT 10.955 1.735 13.025 1.905 ;
      RECT 13.205 1.735 14.855 1.905 ;
      RECT 16.935 1.735 18.085 1.905 ;
      RECT 19.695 1.735 22.675 1.905 ;
      RECT 9.055 1.905 9.345 1.995 ;
      RECT 9.975 1.905 10.725 1.995 ;
      RECT 12.735 1.905 13.025 1.995 ;
      RECT 13.205 1.905 13.475 1.985 ;
      RECT 14.585 1.905 14.855 1.985 ;
      RECT 17.795 1.905 18.085 1.995 ;
      RECT 22.405 1.905 22.675 1.985 ;
    LAYER met2 ;
      RECT 1.295 0.370 2.845 0.735 ;
      RECT 3.135 0.370 14.805 0.540 ;
      RECT 15.095 0.370 20.325 0.540 ;
      RECT 21.075 0.370 24.465 0.540 ;
      RECT 3.135 0.540 3.305 2.190 ;
      RECT 8.655 0.540 8.825 1.190 ;
      RECT 10.495 0.540 10.665 0.735 ;
      RECT 12.795 0.540 12.965 0.735 ;
      RECT 14.635 0.540 14.805 0.735 ;
      RECT 15.095 0.540 15.265 1.280 ;
      RECT 20.155 0.540 20.325 1.190 ;
      RECT 21.075 0.540 21.245 0.735 ;
      RECT 22.915 0.540 23.085 0.735 ;
      RECT 24.295 0.540 24.465 0.735 ;
      RECT 1.235 0.735 2.905 1.085 ;
      RECT 9.515 0.735 9.805 1.085 ;
      RECT 9.975 0.735 10.265 1.085 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 12.275 0.735 12.565 1.085 ;
      RECT 12.735 0.735 13.485 1.085 ;
      RECT 13.655 0.735 13.945 1.280 ;
      RECT 14.115 0.735 14.865 1.085 ;
      RECT 21.015 0.735 21.305 1.540 ;
      RECT 21.935 0.735 22.225 1.280 ;
      RECT 22.395 0.735 23.145 1.085 ;
      RECT 24.235 0.735 24.985 1.085 ;
      RECT 25.155 0.735 25.445 1.280 ;
      RECT 9.575 1.085 9.745 2.190 ;
      RECT 10.035 1.085 10.205 1.280 ;
      RECT 12.335 1.085 12.505 2.190 ;
      RECT 4.455 1.190 4.745 1.280 ;
      RECT 8.595 1.190 8.885 1.540 ;
      RECT 11.815 1.190 12.105 1.280 ;
      RECT 17.335 1.190 17.625 1.280 ;
      RECT 17.795 1.190 18.085 1.280 ;
      RECT 20.095 1.190 20.385 1.540 ;
      RECT 23.315 1.190 24.065 1.280 ;
      RECT 26.995 1.190 27.285 1.280 ;
      RECT 4.455 1.280 7.905 1.450 ;
      RECT 10.035 1.280 12.105 1.450 ;
      RECT 13.655 1.280 15.265 1.450 ;
      RECT 15.555 1.280 17.625 1.450 ;
      RECT 17.795 1.280 18.945 1.450 ;
      RECT 21.935 1.280 24.065 1.450 ;
      RECT 25.155 1.280 27.285 1.450 ;
      RECT 4.455 1.450 4.745 1.995 ;
      RECT 7.735 1.450 7.905 1.735 ;
      RECT 11.815 1.450 12.105 1.540 ;
      RECT 13.655 1.450 13.945 1.540 ;
      RECT 15.555 1.450 15.725 2.190 ;
      RECT 17.335 1.450 17.625 1.540 ;
      RECT 17.795 1.450 18.085 1.995 ;
      RECT 18.775 1.450 18.945 1.735 ;
      RECT 21.935 1.450 22.225 1.540 ;
      RECT 23.315 1.450 24.065 1.540 ;
      RECT 25.155 1.450 25.445 1.540 ;
      RECT 26.995 1.450 27.285 1.995 ;
      RECT 0.315 1.645 1.065 1.995 ;
      RECT 3.535 1.645 4.285 1.995 ;
      RECT 7.215 1.645 7.505 1.995 ;
      RECT 9.055 1.645 9.345 1.735 ;
      RECT 9.975 1.645 10.725 1.995 ;
      RECT 12.735 1.645 13.025 1.735 ;
      RECT 15.035 1.645 15.325 1.735 ;
      RECT 15.955 1.645 16.705 1.995 ;
      RECT 18.255 1.645 18.545 1.995 ;
      RECT 25.615 1.645 25.905 1.735 ;
      RECT 26.075 1.645 26.825 1.995 ;
      RECT 7.735 1.735 9.345 1.905 ;
      RECT 12.735 1.735 15.325 1.905 ;
      RECT 18.775 1.735 25.905 1.905 ;
      RECT 9.055 1.905 9.345 1.995 ;
      RECT 12.735 1.905 13.025 1.995 ;
      RECT 15.035 1.905 15.325 1.995 ;
      RECT 25.615 1.905 25.905 1.995 ;
      RECT 0.835 1.995 1.005 2.190 ;
      RECT 3.595 1.995 3.765 2.190 ;
      RECT 7.275 1.995 7.445 2.190 ;
      RECT 10.035 1.995 10.205 2.190 ;
      RECT 16.015 1.995 16.185 2.190 ;
      RECT 18.315 1.995 18.485 2.190 ;
      RECT 26.595 1.995 26.765 2.190 ;
      RECT 0.835 2.190 3.305 2.360 ;
      RECT 3.595 2.190 9.745 2.360 ;
      RECT 10.035 2.190 15.725 2.360 ;
      RECT 16.015 2.190 26.765 2.360 ;
  END
END rudet_sc__detff_nand_balanced_1

END LIBRARY
