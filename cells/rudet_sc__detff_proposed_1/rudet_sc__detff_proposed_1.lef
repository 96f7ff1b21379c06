VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_proposed_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_proposed_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.480 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.155 0.745 2.445 0.825 ;
      LAYER met1 ;
        RECT 2.155 0.825 2.845 0.995 ;
      LAYER met1 ;
        RECT 2.155 0.995 2.445 1.995 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.075 0.735 3.365 1.085 ;
      LAYER met1 ;
        RECT 3.135 1.085 3.305 1.280 ;
      LAYER met1 ;
        RECT 2.625 1.200 2.895 1.280 ;
      LAYER met1 ;
        RECT 2.625 1.280 3.305 1.450 ;
      LAYER met1 ;
        RECT 2.625 1.450 2.895 1.530 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.885 0.745 17.155 0.825 ;
      LAYER met1 ;
        RECT 16.475 0.825 17.155 0.995 ;
      LAYER met1 ;
        RECT 16.885 0.995 17.155 1.985 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 17.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 17.480 2.960 ;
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
      RECT 0.000 -0.085 17.480 0.085 ;
      RECT 0.345 0.085 0.575 0.820 ;
      RECT 4.025 0.085 4.255 0.750 ;
      RECT 5.865 0.085 6.095 0.750 ;
      RECT 12.305 0.085 12.535 0.750 ;
      RECT 14.145 0.085 14.375 0.750 ;
      RECT 15.985 0.085 16.215 0.750 ;
      RECT 2.200 0.355 2.400 0.380 ;
      RECT 3.120 0.355 3.780 0.380 ;
      RECT 4.960 0.355 5.160 0.380 ;
      RECT 6.800 0.355 7.460 0.380 ;
      RECT 7.720 0.355 7.920 0.380 ;
      RECT 8.640 0.355 8.840 0.380 ;
      RECT 9.560 0.355 10.220 0.380 ;
      RECT 10.480 0.355 10.680 0.380 ;
      RECT 11.400 0.355 11.600 0.380 ;
      RECT 13.240 0.355 13.440 0.380 ;
      RECT 16.920 0.355 17.120 0.380 ;
      RECT 2.185 0.380 2.415 1.025 ;
      RECT 3.105 0.380 3.780 0.555 ;
      RECT 4.945 0.380 5.175 1.935 ;
      RECT 6.785 0.380 7.460 0.795 ;
      RECT 7.705 0.380 7.935 1.025 ;
      RECT 8.625 0.380 8.855 2.225 ;
      RECT 9.545 0.380 10.220 0.555 ;
      RECT 10.465 0.380 10.695 1.025 ;
      RECT 11.385 0.380 11.615 1.935 ;
      RECT 13.225 0.380 13.455 1.025 ;
      RECT 16.905 0.380 17.135 2.350 ;
      RECT 1.265 0.450 1.495 0.795 ;
      RECT 15.065 0.450 15.295 0.795 ;
      RECT 3.105 0.555 3.335 0.750 ;
      RECT 3.580 0.555 3.780 1.250 ;
      RECT 9.545 0.555 9.775 0.750 ;
      RECT 10.020 0.555 10.220 1.705 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 1.265 0.795 1.955 1.025 ;
      RECT 4.485 0.795 4.715 1.480 ;
      RECT 5.405 0.795 5.635 1.480 ;
      RECT 6.325 0.795 6.555 1.480 ;
      RECT 6.785 0.795 7.475 1.025 ;
      RECT 8.165 0.795 8.395 1.480 ;
      RECT 9.085 0.795 9.315 1.345 ;
      RECT 10.925 0.795 11.155 1.480 ;
      RECT 12.765 0.795 12.995 1.480 ;
      RECT 13.685 0.795 13.915 1.345 ;
      RECT 14.605 0.795 14.835 1.480 ;
      RECT 15.065 0.795 15.755 1.025 ;
      RECT 2.645 0.975 2.875 1.480 ;
      RECT 16.445 0.975 16.675 1.480 ;
      RECT 6.785 1.025 7.015 2.350 ;
      RECT 3.565 1.250 3.795 1.720 ;
      RECT 11.845 1.250 12.075 1.935 ;
      RECT 7.705 1.485 7.935 1.720 ;
      RECT 9.545 1.485 9.775 1.720 ;
      RECT 0.345 1.550 0.575 2.635 ;
      RECT 1.265 1.550 1.495 1.705 ;
      RECT 2.185 1.550 2.415 1.720 ;
      RECT 3.105 1.550 3.335 1.720 ;
      RECT 4.025 1.550 4.255 2.635 ;
      RECT 10.465 1.550 10.695 1.935 ;
      RECT 12.305 1.550 12.535 2.635 ;
      RECT 13.225 1.550 13.455 1.705 ;
      RECT 14.145 1.550 14.375 2.635 ;
      RECT 15.065 1.550 15.295 1.705 ;
      RECT 5.865 1.610 6.095 2.635 ;
      RECT 15.985 1.610 16.215 2.635 ;
      RECT 1.265 1.705 1.955 1.720 ;
      RECT 7.245 1.705 7.475 1.720 ;
      RECT 9.085 1.705 9.315 1.720 ;
      RECT 10.005 1.705 10.235 1.935 ;
      RECT 13.225 1.705 13.915 1.935 ;
      RECT 15.065 1.705 15.755 1.935 ;
      RECT 1.265 1.720 2.415 1.920 ;
      RECT 3.105 1.720 3.795 1.920 ;
      RECT 7.245 1.720 7.935 1.920 ;
      RECT 9.085 1.720 9.775 1.920 ;
      RECT 1.265 1.920 1.955 1.935 ;
      RECT 3.565 1.920 3.795 1.935 ;
      RECT 7.245 1.920 7.475 1.935 ;
      RECT 7.705 1.920 7.935 2.225 ;
      RECT 9.085 1.920 9.315 1.935 ;
      RECT 9.545 1.920 9.775 2.175 ;
      RECT 11.860 1.935 12.060 2.175 ;
      RECT 9.545 2.175 12.060 2.225 ;
      RECT 9.560 2.225 12.060 2.375 ;
      RECT 0.000 2.635 17.480 2.805 ;
    LAYER met1 ;
      RECT 6.295 0.735 6.585 1.540 ;
      RECT 6.755 0.735 7.505 1.085 ;
      RECT 9.055 0.735 9.805 0.825 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 11.355 0.735 11.645 1.985 ;
      RECT 12.735 0.735 13.025 1.530 ;
      RECT 13.655 0.735 13.945 1.085 ;
      RECT 14.115 0.735 14.865 1.085 ;
      RECT 0.785 0.745 1.055 1.200 ;
      RECT 1.245 0.745 1.975 1.075 ;
      RECT 4.455 0.745 4.745 1.190 ;
      RECT 4.925 0.745 5.195 1.200 ;
      RECT 5.375 0.745 5.665 1.190 ;
      RECT 7.685 0.745 7.955 1.075 ;
      RECT 8.135 0.745 8.425 1.540 ;
      RECT 8.595 0.745 8.885 1.540 ;
      RECT 10.905 0.745 11.175 1.280 ;
      RECT 13.195 0.745 13.485 1.645 ;
      RECT 15.035 0.745 15.785 1.985 ;
      RECT 9.055 0.825 10.205 0.995 ;
      RECT 9.055 0.995 9.805 1.085 ;
      RECT 10.035 0.995 10.205 1.280 ;
      RECT 1.295 1.075 1.465 1.655 ;
      RECT 7.735 1.075 7.905 1.735 ;
      RECT 6.755 1.085 7.045 1.530 ;
      RECT 14.575 1.085 14.865 1.530 ;
      RECT 3.535 1.190 4.745 1.540 ;
      RECT 5.375 1.190 6.125 1.540 ;
      RECT 11.815 1.190 12.565 1.540 ;
      RECT 15.955 1.190 16.705 1.540 ;
      RECT 0.775 1.200 1.065 1.645 ;
      RECT 4.915 1.200 5.205 1.995 ;
      RECT 10.035 1.280 11.175 1.450 ;
      RECT 10.905 1.450 11.175 1.530 ;
      RECT 6.765 1.530 7.035 1.985 ;
      RECT 3.535 1.540 3.825 1.985 ;
      RECT 4.455 1.540 4.745 1.995 ;
      RECT 11.815 1.540 12.105 1.985 ;
      RECT 0.315 1.645 1.065 1.995 ;
      RECT 7.215 1.645 7.505 1.995 ;
      RECT 9.515 1.645 10.265 1.995 ;
      RECT 10.435 1.645 10.725 1.995 ;
      RECT 13.195 1.645 13.935 1.995 ;
      RECT 1.245 1.655 1.975 1.985 ;
      RECT 9.065 1.655 9.335 1.735 ;
      RECT 7.735 1.735 9.335 1.905 ;
      RECT 9.065 1.905 9.335 1.985 ;
    LAYER met2 ;
      RECT 1.755 0.370 10.665 0.540 ;
      RECT 10.955 0.370 16.185 0.540 ;
      RECT 1.755 0.540 1.925 1.280 ;
      RECT 10.495 0.540 10.665 0.735 ;
      RECT 10.955 0.540 11.125 1.280 ;
      RECT 16.015 0.540 16.185 1.190 ;
      RECT 3.075 0.735 3.365 0.825 ;
      RECT 6.295 0.735 6.585 0.825 ;
      RECT 6.755 0.735 7.505 0.825 ;
      RECT 9.055 0.735 9.805 0.825 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 11.355 0.735 11.645 0.825 ;
      RECT 12.735 0.735 13.025 0.825 ;
      RECT 13.655 0.735 13.945 0.825 ;
      RECT 14.115 0.735 14.865 1.085 ;
      RECT 3.075 0.825 6.585 0.995 ;
      RECT 6.755 0.825 9.805 0.995 ;
      RECT 11.355 0.825 13.945 0.995 ;
      RECT 3.075 0.995 3.365 1.085 ;
      RECT 6.295 0.995 6.585 1.280 ;
      RECT 6.755 0.995 7.505 1.085 ;
      RECT 9.055 0.995 9.805 1.085 ;
      RECT 11.355 0.995 11.645 1.540 ;
      RECT 12.735 0.995 13.025 1.085 ;
      RECT 13.655 0.995 13.945 1.085 ;
      RECT 14.175 1.085 14.345 1.280 ;
      RECT 2.155 1.190 2.445 1.280 ;
      RECT 3.535 1.190 4.745 1.280 ;
      RECT 5.375 1.190 6.125 1.280 ;
      RECT 8.135 1.190 8.425 1.280 ;
      RECT 8.595 1.190 8.885 1.280 ;
      RECT 11.815 1.190 12.565 1.280 ;
      RECT 13.195 1.190 13.485 1.280 ;
      RECT 15.035 1.190 15.785 1.280 ;
      RECT 15.955 1.190 16.705 1.540 ;
      RECT 1.755 1.280 2.445 1.450 ;
      RECT 3.535 1.280 6.125 1.450 ;
      RECT 6.295 1.280 8.425 1.450 ;
      RECT 8.595 1.280 11.125 1.450 ;
      RECT 11.815 1.280 14.345 1.450 ;
      RECT 14.635 1.280 15.785 1.450 ;
      RECT 2.155 1.450 2.445 1.995 ;
      RECT 3.535 1.450 4.745 1.540 ;
      RECT 5.375 1.450 6.125 1.540 ;
      RECT 6.295 1.450 6.585 1.540 ;
      RECT 8.135 1.450 8.425 1.540 ;
      RECT 8.595 1.450 8.885 1.540 ;
      RECT 11.815 1.450 12.565 1.540 ;
      RECT 13.195 1.450 13.485 1.995 ;
      RECT 14.635 1.450 14.805 2.190 ;
      RECT 15.035 1.450 15.785 1.540 ;
      RECT 4.455 1.540 4.745 1.995 ;
      RECT 0.315 1.645 1.065 1.995 ;
      RECT 4.915 1.645 5.205 1.995 ;
      RECT 7.215 1.645 7.505 1.995 ;
      RECT 9.515 1.645 10.265 1.995 ;
      RECT 10.435 1.645 10.725 1.995 ;
      RECT 0.835 1.995 1.005 2.190 ;
      RECT 4.975 1.995 5.145 2.190 ;
      RECT 7.275 1.995 7.445 2.190 ;
      RECT 10.035 1.995 10.205 2.190 ;
      RECT 10.495 1.995 10.665 2.190 ;
      RECT 0.835 2.190 10.205 2.360 ;
      RECT 10.495 2.190 14.805 2.360 ;
  END
END rudet_sc__detff_proposed_1

END LIBRARY
