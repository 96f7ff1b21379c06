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
        RECT 4.915 0.735 5.205 0.825 ;
      LAYER met1 ;
        RECT 4.005 0.745 4.275 0.825 ;
      LAYER met1 ;
        RECT 4.005 0.825 5.205 0.995 ;
      LAYER met1 ;
        RECT 4.005 0.995 4.275 1.075 ;
      LAYER met1 ;
        RECT 4.915 0.995 5.205 1.540 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.775 0.745 1.065 0.825 ;
      LAYER met1 ;
        RECT 0.775 0.825 1.465 1.190 ;
      LAYER met1 ;
        RECT 0.775 1.190 1.525 1.540 ;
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
      RECT 0.345 0.085 0.575 0.750 ;
      RECT 2.185 0.085 2.415 0.820 ;
      RECT 5.865 0.085 6.095 0.750 ;
      RECT 12.305 0.085 12.535 0.750 ;
      RECT 14.145 0.085 14.375 0.820 ;
      RECT 15.985 0.085 16.215 0.750 ;
      RECT 1.280 0.355 1.940 0.380 ;
      RECT 4.040 0.355 4.240 0.380 ;
      RECT 4.960 0.355 5.620 0.380 ;
      RECT 6.800 0.355 7.460 0.380 ;
      RECT 7.720 0.355 7.920 0.380 ;
      RECT 8.640 0.355 8.840 0.380 ;
      RECT 9.560 0.355 10.220 0.380 ;
      RECT 10.480 0.355 10.680 0.380 ;
      RECT 11.400 0.355 11.600 0.380 ;
      RECT 13.240 0.355 13.440 0.380 ;
      RECT 16.920 0.355 17.120 0.380 ;
      RECT 1.265 0.380 1.940 0.555 ;
      RECT 4.025 0.380 4.255 1.025 ;
      RECT 4.945 0.380 5.620 0.555 ;
      RECT 6.785 0.380 7.460 0.555 ;
      RECT 7.705 0.380 7.935 1.025 ;
      RECT 8.625 0.380 8.855 2.225 ;
      RECT 9.545 0.380 10.220 0.555 ;
      RECT 10.465 0.380 10.695 1.025 ;
      RECT 11.385 0.380 11.615 1.935 ;
      RECT 13.225 0.380 13.455 1.025 ;
      RECT 16.905 0.380 17.135 2.350 ;
      RECT 3.105 0.450 3.335 0.795 ;
      RECT 15.065 0.450 15.295 0.795 ;
      RECT 1.265 0.555 1.495 0.750 ;
      RECT 1.740 0.555 1.940 0.795 ;
      RECT 4.945 0.555 5.175 0.750 ;
      RECT 5.420 0.555 5.620 0.795 ;
      RECT 6.785 0.555 7.015 0.750 ;
      RECT 7.260 0.555 7.460 1.720 ;
      RECT 9.545 0.555 9.775 0.750 ;
      RECT 10.020 0.555 10.220 1.705 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 1.725 0.795 1.955 1.480 ;
      RECT 2.645 0.795 2.875 1.480 ;
      RECT 3.105 0.795 3.795 1.025 ;
      RECT 5.405 0.795 5.635 1.480 ;
      RECT 6.325 0.795 6.555 1.345 ;
      RECT 8.165 0.795 8.395 1.480 ;
      RECT 9.085 0.795 9.315 1.345 ;
      RECT 10.925 0.795 11.155 1.480 ;
      RECT 12.765 0.795 12.995 1.480 ;
      RECT 14.605 0.795 14.835 1.480 ;
      RECT 15.065 0.795 15.755 1.025 ;
      RECT 4.485 0.975 4.715 1.480 ;
      RECT 16.445 0.975 16.675 1.480 ;
      RECT 11.845 1.250 12.075 1.935 ;
      RECT 1.740 1.480 1.940 1.720 ;
      RECT 5.420 1.480 5.620 1.720 ;
      RECT 7.705 1.485 7.935 1.720 ;
      RECT 9.545 1.485 9.775 1.720 ;
      RECT 2.185 1.550 2.415 2.635 ;
      RECT 3.105 1.550 3.335 1.705 ;
      RECT 4.025 1.550 4.255 1.720 ;
      RECT 4.945 1.550 5.175 1.720 ;
      RECT 5.865 1.550 6.095 2.635 ;
      RECT 6.785 1.550 7.015 1.720 ;
      RECT 10.465 1.550 10.695 1.935 ;
      RECT 12.305 1.550 12.535 2.635 ;
      RECT 13.225 1.550 13.455 1.705 ;
      RECT 14.145 1.550 14.375 2.635 ;
      RECT 15.065 1.550 15.295 1.705 ;
      RECT 0.345 1.610 0.575 2.635 ;
      RECT 1.265 1.610 1.495 1.720 ;
      RECT 15.985 1.610 16.215 2.635 ;
      RECT 3.105 1.705 3.795 1.720 ;
      RECT 6.325 1.705 6.555 1.720 ;
      RECT 9.085 1.705 9.315 1.720 ;
      RECT 10.005 1.705 10.235 1.935 ;
      RECT 13.225 1.705 13.915 1.935 ;
      RECT 15.065 1.705 15.755 1.935 ;
      RECT 1.265 1.720 1.940 1.920 ;
      RECT 3.105 1.720 4.255 1.920 ;
      RECT 4.945 1.720 5.620 1.920 ;
      RECT 6.325 1.720 7.935 1.920 ;
      RECT 9.085 1.720 9.775 1.920 ;
      RECT 1.265 1.920 1.495 2.350 ;
      RECT 3.105 1.920 3.795 1.935 ;
      RECT 6.325 1.920 6.555 1.935 ;
      RECT 7.705 1.920 7.935 2.225 ;
      RECT 9.085 1.920 9.315 1.935 ;
      RECT 9.545 1.920 9.775 2.175 ;
      RECT 11.860 1.935 12.060 2.175 ;
      RECT 9.545 2.175 12.060 2.225 ;
      RECT 9.560 2.225 12.060 2.375 ;
      RECT 0.000 2.635 17.480 2.805 ;
    LAYER met1 ;
      RECT 1.695 0.735 1.985 1.530 ;
      RECT 8.135 0.735 8.425 1.530 ;
      RECT 9.055 0.735 9.345 1.085 ;
      RECT 9.975 0.735 10.265 1.085 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 11.355 0.735 11.645 1.530 ;
      RECT 11.815 0.735 12.105 1.985 ;
      RECT 12.275 0.735 13.025 1.085 ;
      RECT 14.115 0.735 14.405 1.085 ;
      RECT 2.615 0.745 2.905 1.995 ;
      RECT 3.085 0.745 3.815 1.075 ;
      RECT 5.385 0.745 5.655 0.825 ;
      RECT 6.305 0.745 6.575 0.825 ;
      RECT 7.685 0.745 7.955 1.075 ;
      RECT 8.605 0.745 8.875 1.280 ;
      RECT 10.905 0.745 11.175 1.280 ;
      RECT 13.195 0.745 13.485 1.190 ;
      RECT 14.575 0.745 14.865 1.995 ;
      RECT 15.045 0.745 15.775 1.075 ;
      RECT 5.385 0.825 6.575 0.995 ;
      RECT 5.385 0.995 5.655 1.530 ;
      RECT 6.305 0.995 6.575 1.075 ;
      RECT 3.135 1.075 3.305 1.655 ;
      RECT 7.735 1.075 7.905 1.735 ;
      RECT 15.095 1.075 15.265 1.645 ;
      RECT 10.035 1.085 10.205 1.280 ;
      RECT 12.735 1.085 13.025 1.530 ;
      RECT 14.175 1.085 14.345 1.645 ;
      RECT 4.455 1.190 4.745 1.540 ;
      RECT 5.835 1.190 6.125 1.280 ;
      RECT 9.515 1.190 9.805 1.280 ;
      RECT 13.195 1.190 13.945 1.985 ;
      RECT 15.955 1.190 16.705 1.540 ;
      RECT 5.835 1.280 6.985 1.450 ;
      RECT 8.605 1.280 9.805 1.450 ;
      RECT 10.035 1.280 11.175 1.450 ;
      RECT 5.835 1.450 6.125 1.995 ;
      RECT 6.815 1.450 6.985 1.645 ;
      RECT 8.605 1.450 8.875 1.530 ;
      RECT 9.515 1.450 9.805 1.995 ;
      RECT 10.905 1.450 11.175 1.530 ;
      RECT 11.365 1.530 11.635 1.985 ;
      RECT 6.295 1.645 6.585 1.995 ;
      RECT 6.755 1.645 7.505 1.995 ;
      RECT 9.975 1.645 10.265 1.995 ;
      RECT 10.435 1.645 10.725 1.995 ;
      RECT 14.115 1.645 14.405 1.995 ;
      RECT 15.035 1.645 15.785 1.995 ;
      RECT 3.085 1.655 3.815 1.985 ;
      RECT 9.065 1.655 9.335 1.735 ;
      RECT 7.735 1.735 9.335 1.905 ;
      RECT 9.065 1.905 9.335 1.985 ;
    LAYER met2 ;
      RECT 1.755 0.370 8.365 0.540 ;
      RECT 8.655 0.370 10.665 0.540 ;
      RECT 11.415 0.370 12.965 0.540 ;
      RECT 14.175 0.370 16.185 0.540 ;
      RECT 1.755 0.540 1.925 0.735 ;
      RECT 3.595 0.540 3.765 1.280 ;
      RECT 8.195 0.540 8.365 0.735 ;
      RECT 8.655 0.540 8.825 1.280 ;
      RECT 10.495 0.540 10.665 0.735 ;
      RECT 11.415 0.540 11.585 0.735 ;
      RECT 12.795 0.540 12.965 0.735 ;
      RECT 14.175 0.540 14.345 0.735 ;
      RECT 16.015 0.540 16.185 1.190 ;
      RECT 1.695 0.735 1.985 1.085 ;
      RECT 4.915 0.735 5.205 0.825 ;
      RECT 8.135 0.735 8.425 1.085 ;
      RECT 9.055 0.735 9.345 0.825 ;
      RECT 9.975 0.735 10.265 0.825 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 11.355 0.735 11.645 1.085 ;
      RECT 11.815 0.735 12.105 1.280 ;
      RECT 12.275 0.735 13.025 1.085 ;
      RECT 14.115 0.735 14.405 1.085 ;
      RECT 2.215 0.825 3.305 0.995 ;
      RECT 4.915 0.825 6.525 0.995 ;
      RECT 9.055 0.825 10.265 0.995 ;
      RECT 2.215 0.995 2.385 1.280 ;
      RECT 3.135 0.995 3.305 1.735 ;
      RECT 4.915 0.995 5.205 1.540 ;
      RECT 6.355 0.995 6.525 1.280 ;
      RECT 9.055 0.995 9.345 1.085 ;
      RECT 9.975 0.995 10.265 1.085 ;
      RECT 9.115 1.085 9.285 1.735 ;
      RECT 0.775 1.190 1.525 1.280 ;
      RECT 2.615 1.190 2.905 1.995 ;
      RECT 4.455 1.190 4.745 1.280 ;
      RECT 5.835 1.190 6.125 1.735 ;
      RECT 9.515 1.190 9.805 1.280 ;
      RECT 13.195 1.190 13.945 1.280 ;
      RECT 14.575 1.190 14.865 1.280 ;
      RECT 15.955 1.190 16.705 1.540 ;
      RECT 0.775 1.280 2.385 1.450 ;
      RECT 3.595 1.280 4.745 1.450 ;
      RECT 6.355 1.280 8.825 1.450 ;
      RECT 9.515 1.280 11.585 1.450 ;
      RECT 11.815 1.280 14.865 1.450 ;
      RECT 0.775 1.450 1.525 1.540 ;
      RECT 4.455 1.450 4.745 1.540 ;
      RECT 9.515 1.450 9.805 1.995 ;
      RECT 11.415 1.450 11.585 1.735 ;
      RECT 11.815 1.450 12.105 1.540 ;
      RECT 13.195 1.450 13.945 1.540 ;
      RECT 14.575 1.450 14.865 1.995 ;
      RECT 6.295 1.645 6.585 1.995 ;
      RECT 6.755 1.645 7.505 1.735 ;
      RECT 9.975 1.645 10.265 1.995 ;
      RECT 10.435 1.645 10.725 1.995 ;
      RECT 14.115 1.645 14.405 1.735 ;
      RECT 15.035 1.645 15.785 1.995 ;
      RECT 3.135 1.735 6.125 1.905 ;
      RECT 6.755 1.735 9.285 1.905 ;
      RECT 11.415 1.735 14.405 1.905 ;
      RECT 5.835 1.905 6.125 1.995 ;
      RECT 6.755 1.905 7.505 1.995 ;
      RECT 14.115 1.905 14.405 1.995 ;
      RECT 2.675 1.995 2.845 2.190 ;
      RECT 6.355 1.995 6.525 2.190 ;
      RECT 10.035 1.995 10.205 2.190 ;
      RECT 10.495 1.995 10.665 2.190 ;
      RECT 15.095 1.995 15.265 2.190 ;
      RECT 2.675 2.190 10.205 2.360 ;
      RECT 10.495 2.190 15.265 2.360 ;
  END
END rudet_sc__detff_proposed_1

END LIBRARY
