VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_celement_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_celement_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.160 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.545 0.745 4.275 0.825 ;
      LAYER met1 ;
        RECT 3.545 0.825 4.685 0.995 ;
      LAYER met1 ;
        RECT 3.545 0.995 4.275 1.075 ;
      LAYER met1 ;
        RECT 3.545 1.075 3.815 1.530 ;
      LAYER met1 ;
        RECT 3.595 1.530 3.765 1.735 ;
      LAYER met1 ;
        RECT 5.385 1.655 6.575 1.735 ;
      LAYER met1 ;
        RECT 8.145 1.655 8.415 1.735 ;
      LAYER met1 ;
        RECT 3.595 1.735 8.415 1.905 ;
      LAYER met1 ;
        RECT 5.385 1.905 6.575 1.985 ;
      LAYER met1 ;
        RECT 8.145 1.905 8.415 1.985 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.295 0.735 7.495 1.085 ;
      LAYER met1 ;
        RECT 6.355 1.085 6.525 1.280 ;
      LAYER met1 ;
        RECT 7.225 1.085 7.495 1.530 ;
      LAYER met1 ;
        RECT 4.465 1.200 4.735 1.280 ;
      LAYER met1 ;
        RECT 4.465 1.280 6.525 1.450 ;
      LAYER met1 ;
        RECT 4.465 1.450 4.735 1.530 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 17.345 0.745 17.615 1.530 ;
      LAYER met1 ;
        RECT 20.565 0.745 20.835 0.825 ;
      LAYER met1 ;
        RECT 18.775 0.825 20.835 0.995 ;
      LAYER met1 ;
        RECT 18.775 0.995 18.945 1.735 ;
      LAYER met1 ;
        RECT 20.565 0.995 20.835 1.985 ;
      LAYER met1 ;
        RECT 17.395 1.530 17.565 1.735 ;
      LAYER met1 ;
        RECT 17.395 1.735 18.945 1.905 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 21.160 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 21.160 2.960 ;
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
      RECT 0.000 -0.085 21.160 0.085 ;
      RECT 0.345 0.085 0.575 0.820 ;
      RECT 2.185 0.085 2.415 0.820 ;
      RECT 6.785 0.085 7.015 0.750 ;
      RECT 11.385 0.085 11.615 0.820 ;
      RECT 13.225 0.085 13.455 0.820 ;
      RECT 15.985 0.085 16.215 0.820 ;
      RECT 19.665 0.085 19.895 0.750 ;
      RECT 3.580 0.355 4.240 0.380 ;
      RECT 4.960 0.355 5.160 0.380 ;
      RECT 7.720 0.355 7.920 0.380 ;
      RECT 9.560 0.355 9.760 0.380 ;
      RECT 10.480 0.355 10.680 0.380 ;
      RECT 17.840 0.355 18.040 0.380 ;
      RECT 20.600 0.355 20.800 0.380 ;
      RECT 3.580 0.380 4.255 0.795 ;
      RECT 4.945 0.380 5.175 1.025 ;
      RECT 7.705 0.380 7.935 2.350 ;
      RECT 9.545 0.380 9.775 2.175 ;
      RECT 10.465 0.380 10.695 1.025 ;
      RECT 17.825 0.380 18.055 2.350 ;
      RECT 18.745 0.380 18.975 0.750 ;
      RECT 20.585 0.380 20.815 2.350 ;
      RECT 1.265 0.450 1.495 0.795 ;
      RECT 3.105 0.450 3.335 1.720 ;
      RECT 5.865 0.450 6.095 1.025 ;
      RECT 8.625 0.450 8.855 0.795 ;
      RECT 12.305 0.450 12.535 1.935 ;
      RECT 14.145 0.450 14.375 0.795 ;
      RECT 15.065 0.450 15.295 1.025 ;
      RECT 16.905 0.450 17.135 1.025 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 1.265 0.795 1.955 1.025 ;
      RECT 2.645 0.795 2.875 1.345 ;
      RECT 3.565 0.795 4.255 1.025 ;
      RECT 5.405 0.795 5.635 1.345 ;
      RECT 7.245 0.795 7.475 1.480 ;
      RECT 8.165 0.795 8.855 1.025 ;
      RECT 9.085 0.795 9.315 1.345 ;
      RECT 10.005 0.795 10.235 1.345 ;
      RECT 10.925 0.795 11.155 1.480 ;
      RECT 11.845 0.795 12.075 1.935 ;
      RECT 13.685 0.795 13.915 1.480 ;
      RECT 14.145 0.795 14.835 1.025 ;
      RECT 15.525 0.795 15.755 1.345 ;
      RECT 17.365 0.795 17.595 1.480 ;
      RECT 18.285 0.795 18.515 1.480 ;
      RECT 4.485 0.975 4.715 1.480 ;
      RECT 16.445 0.975 16.675 1.480 ;
      RECT 19.205 0.975 19.435 1.480 ;
      RECT 20.125 0.975 20.355 1.480 ;
      RECT 1.725 1.025 1.955 1.705 ;
      RECT 3.565 1.025 3.795 1.480 ;
      RECT 12.765 1.250 12.995 1.935 ;
      RECT 10.940 1.480 11.140 2.175 ;
      RECT 4.945 1.485 5.175 2.175 ;
      RECT 5.865 1.485 6.095 1.705 ;
      RECT 8.625 1.485 8.855 1.720 ;
      RECT 0.345 1.550 0.575 2.635 ;
      RECT 1.265 1.550 1.495 1.705 ;
      RECT 2.185 1.550 2.415 2.635 ;
      RECT 4.025 1.550 4.255 1.720 ;
      RECT 10.465 1.550 10.695 1.935 ;
      RECT 11.385 1.550 11.615 2.635 ;
      RECT 13.225 1.550 13.455 2.635 ;
      RECT 14.145 1.550 14.375 1.705 ;
      RECT 15.065 1.550 15.295 1.705 ;
      RECT 15.985 1.550 16.215 2.635 ;
      RECT 16.905 1.550 17.135 1.935 ;
      RECT 6.785 1.610 7.015 2.635 ;
      RECT 18.745 1.610 18.975 2.350 ;
      RECT 19.665 1.610 19.895 2.635 ;
      RECT 1.265 1.705 1.955 1.935 ;
      RECT 2.645 1.705 2.875 1.935 ;
      RECT 5.405 1.705 6.555 1.935 ;
      RECT 8.165 1.705 8.395 1.720 ;
      RECT 9.085 1.705 9.315 1.720 ;
      RECT 14.145 1.705 14.835 1.935 ;
      RECT 15.065 1.705 15.755 1.935 ;
      RECT 3.105 1.720 4.255 1.920 ;
      RECT 8.165 1.720 9.315 1.920 ;
      RECT 3.105 1.920 3.335 1.935 ;
      RECT 8.165 1.920 8.395 1.935 ;
      RECT 8.625 1.920 8.855 2.225 ;
      RECT 9.085 1.920 9.315 1.935 ;
      RECT 2.660 1.935 2.860 2.175 ;
      RECT 5.865 1.935 6.095 2.225 ;
      RECT 11.860 1.935 12.060 2.175 ;
      RECT 12.780 1.935 12.980 2.175 ;
      RECT 2.660 2.175 5.175 2.225 ;
      RECT 9.545 2.175 11.140 2.225 ;
      RECT 11.860 2.175 12.980 2.375 ;
      RECT 2.660 2.225 5.160 2.375 ;
      RECT 9.560 2.225 11.140 2.375 ;
      RECT 0.000 2.635 21.160 2.805 ;
    LAYER met1 ;
      RECT 0.315 0.735 1.065 1.085 ;
      RECT 3.075 0.735 3.365 1.985 ;
      RECT 4.915 0.735 5.205 1.085 ;
      RECT 5.375 0.735 5.665 1.085 ;
      RECT 5.835 0.735 6.125 1.085 ;
      RECT 7.675 0.735 7.965 1.540 ;
      RECT 8.135 0.735 8.885 1.085 ;
      RECT 9.975 0.735 10.265 1.085 ;
      RECT 10.905 0.735 11.645 1.085 ;
      RECT 13.195 0.735 13.945 1.085 ;
      RECT 15.495 0.735 15.785 1.085 ;
      RECT 17.795 0.735 18.085 1.530 ;
      RECT 18.255 0.735 18.545 1.540 ;
      RECT 1.245 0.745 1.975 0.825 ;
      RECT 2.625 0.745 2.895 0.825 ;
      RECT 9.065 0.745 9.335 1.075 ;
      RECT 9.525 0.745 9.795 1.530 ;
      RECT 10.445 0.745 10.715 1.075 ;
      RECT 11.825 0.745 12.095 1.985 ;
      RECT 12.275 0.745 12.565 1.995 ;
      RECT 14.115 0.745 14.865 1.985 ;
      RECT 15.045 0.745 15.315 1.075 ;
      RECT 16.885 0.745 17.155 0.825 ;
      RECT 1.245 0.825 2.895 0.995 ;
      RECT 16.015 0.825 17.155 0.995 ;
      RECT 1.245 0.995 1.975 1.075 ;
      RECT 2.625 0.995 2.895 1.075 ;
      RECT 16.015 0.995 16.185 1.280 ;
      RECT 16.885 0.995 17.155 1.075 ;
      RECT 1.295 1.075 1.975 1.655 ;
      RECT 9.115 1.075 9.285 1.280 ;
      RECT 10.495 1.075 10.665 1.280 ;
      RECT 15.095 1.075 15.265 1.280 ;
      RECT 0.775 1.085 1.065 1.530 ;
      RECT 10.905 1.085 11.175 1.530 ;
      RECT 13.655 1.085 13.945 1.530 ;
      RECT 12.735 1.190 13.025 1.995 ;
      RECT 16.415 1.190 16.705 1.540 ;
      RECT 19.175 1.190 19.465 1.995 ;
      RECT 19.635 1.190 20.385 1.540 ;
      RECT 8.655 1.280 9.285 1.450 ;
      RECT 10.035 1.280 10.665 1.450 ;
      RECT 15.095 1.280 16.185 1.450 ;
      RECT 8.655 1.450 8.825 1.645 ;
      RECT 10.035 1.450 10.205 1.735 ;
      RECT 2.155 1.645 2.905 1.995 ;
      RECT 8.595 1.645 8.885 1.995 ;
      RECT 10.435 1.645 10.725 1.995 ;
      RECT 1.245 1.655 1.975 1.985 ;
      RECT 9.065 1.655 9.335 1.735 ;
      RECT 15.045 1.655 15.775 1.735 ;
      RECT 16.885 1.655 17.155 1.735 ;
      RECT 9.065 1.735 10.205 1.905 ;
      RECT 15.045 1.735 17.155 1.905 ;
      RECT 9.065 1.905 9.335 1.985 ;
      RECT 15.045 1.905 15.775 1.985 ;
      RECT 16.885 1.905 17.155 1.985 ;
    LAYER met2 ;
      RECT 0.835 0.370 5.145 0.540 ;
      RECT 5.435 0.370 7.445 0.540 ;
      RECT 8.195 0.370 11.125 0.540 ;
      RECT 11.415 0.370 17.565 0.540 ;
      RECT 17.855 0.370 19.865 0.540 ;
      RECT 0.835 0.540 1.005 0.735 ;
      RECT 2.215 0.540 2.385 1.645 ;
      RECT 4.975 0.540 5.145 0.735 ;
      RECT 5.435 0.540 5.605 0.735 ;
      RECT 7.275 0.540 7.445 1.280 ;
      RECT 8.195 0.540 8.365 0.735 ;
      RECT 10.955 0.540 11.125 1.280 ;
      RECT 11.415 0.540 11.585 0.735 ;
      RECT 13.715 0.540 13.885 0.735 ;
      RECT 15.555 0.540 15.725 0.735 ;
      RECT 17.395 0.540 17.565 1.280 ;
      RECT 17.855 0.540 18.025 0.735 ;
      RECT 19.695 0.540 19.865 1.190 ;
      RECT 0.315 0.735 1.065 1.085 ;
      RECT 3.075 0.735 3.365 0.825 ;
      RECT 4.915 0.735 5.205 1.085 ;
      RECT 5.375 0.735 5.665 1.085 ;
      RECT 5.835 0.735 6.125 1.085 ;
      RECT 6.295 0.735 7.045 1.085 ;
      RECT 7.675 0.735 7.965 1.280 ;
      RECT 8.135 0.735 8.885 1.085 ;
      RECT 9.975 0.735 10.265 0.825 ;
      RECT 11.355 0.735 11.645 1.085 ;
      RECT 13.195 0.735 13.945 1.085 ;
      RECT 15.495 0.735 15.785 1.085 ;
      RECT 17.795 0.735 18.085 1.085 ;
      RECT 18.255 0.735 18.545 1.280 ;
      RECT 3.075 0.825 3.765 0.995 ;
      RECT 9.575 0.825 10.265 0.995 ;
      RECT 3.075 0.995 3.365 1.540 ;
      RECT 3.595 0.995 3.765 1.280 ;
      RECT 9.575 0.995 9.745 1.280 ;
      RECT 9.975 0.995 10.265 1.085 ;
      RECT 5.895 1.085 6.065 1.280 ;
      RECT 6.815 1.085 6.985 1.735 ;
      RECT 12.275 1.190 12.565 1.280 ;
      RECT 12.735 1.190 13.025 1.280 ;
      RECT 14.115 1.190 14.865 1.280 ;
      RECT 16.415 1.190 16.705 1.540 ;
      RECT 19.175 1.190 19.465 1.995 ;
      RECT 19.635 1.190 20.385 1.540 ;
      RECT 3.595 1.280 4.225 1.450 ;
      RECT 5.435 1.280 6.065 1.450 ;
      RECT 7.275 1.280 9.745 1.450 ;
      RECT 10.495 1.280 12.565 1.450 ;
      RECT 12.735 1.280 14.865 1.450 ;
      RECT 17.395 1.280 18.545 1.450 ;
      RECT 4.055 1.450 4.225 1.735 ;
      RECT 5.435 1.450 5.605 1.735 ;
      RECT 7.675 1.450 7.965 1.540 ;
      RECT 10.495 1.450 10.665 1.645 ;
      RECT 12.275 1.450 12.565 1.995 ;
      RECT 12.735 1.450 13.025 1.995 ;
      RECT 14.115 1.450 14.865 1.540 ;
      RECT 18.255 1.450 18.545 1.540 ;
      RECT 16.475 1.540 16.645 2.190 ;
      RECT 2.155 1.645 2.905 1.995 ;
      RECT 8.595 1.645 8.885 1.735 ;
      RECT 10.435 1.645 10.725 1.995 ;
      RECT 4.055 1.735 5.605 1.905 ;
      RECT 6.815 1.735 8.885 1.905 ;
      RECT 8.595 1.905 8.885 1.995 ;
      RECT 2.675 1.995 2.845 2.190 ;
      RECT 19.235 1.995 19.405 2.190 ;
      RECT 2.675 2.190 19.405 2.360 ;
  END
END rudet_sc__detff_celement_1

END LIBRARY
