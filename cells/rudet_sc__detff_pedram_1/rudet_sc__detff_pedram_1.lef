VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_pedram_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_pedram_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.480 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.165 0.745 2.435 0.825 ;
      LAYER met1 ;
        RECT 4.005 0.745 4.275 0.825 ;
      LAYER met1 ;
        RECT 1.755 0.825 4.275 0.995 ;
      LAYER met1 ;
        RECT 1.755 0.995 2.435 1.905 ;
      LAYER met1 ;
        RECT 4.005 0.995 4.275 1.530 ;
      LAYER met1 ;
        RECT 2.165 1.905 2.435 1.985 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.775 0.745 1.065 0.825 ;
      LAYER met1 ;
        RECT 0.775 0.825 1.465 0.995 ;
      LAYER met1 ;
        RECT 0.775 0.995 1.065 1.190 ;
      LAYER met1 ;
        RECT 0.315 1.190 1.065 1.540 ;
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
      RECT 5.865 0.085 6.095 0.750 ;
      RECT 14.145 0.085 14.375 0.750 ;
      RECT 15.985 0.085 16.215 0.750 ;
      RECT 1.280 0.355 1.940 0.380 ;
      RECT 2.200 0.355 2.400 0.380 ;
      RECT 3.120 0.355 3.780 0.380 ;
      RECT 4.040 0.355 4.240 0.380 ;
      RECT 4.960 0.355 5.160 0.380 ;
      RECT 6.800 0.355 7.000 0.380 ;
      RECT 11.400 0.355 11.600 0.380 ;
      RECT 12.320 0.355 12.520 0.380 ;
      RECT 13.240 0.355 13.900 0.380 ;
      RECT 15.080 0.355 15.280 0.380 ;
      RECT 16.920 0.355 17.120 0.380 ;
      RECT 1.265 0.380 1.940 0.555 ;
      RECT 2.185 0.380 2.415 2.225 ;
      RECT 3.105 0.380 3.780 0.555 ;
      RECT 4.025 0.380 4.255 2.225 ;
      RECT 4.945 0.380 5.175 1.025 ;
      RECT 6.785 0.380 7.015 2.350 ;
      RECT 11.385 0.380 11.615 1.025 ;
      RECT 12.305 0.380 12.535 2.225 ;
      RECT 13.225 0.380 13.900 0.555 ;
      RECT 15.065 0.380 15.295 1.025 ;
      RECT 16.905 0.380 17.135 2.350 ;
      RECT 7.705 0.450 7.935 0.795 ;
      RECT 8.625 0.450 8.855 1.920 ;
      RECT 9.545 0.450 9.775 0.810 ;
      RECT 10.465 0.450 10.695 0.810 ;
      RECT 1.265 0.555 1.495 0.750 ;
      RECT 1.740 0.555 1.940 1.720 ;
      RECT 3.105 0.555 3.335 0.750 ;
      RECT 3.580 0.555 3.780 1.250 ;
      RECT 13.225 0.555 13.455 0.750 ;
      RECT 13.700 0.555 13.900 0.795 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 4.485 0.795 4.715 1.345 ;
      RECT 5.405 0.795 5.635 1.480 ;
      RECT 6.325 0.795 6.555 1.480 ;
      RECT 7.245 0.795 7.935 1.025 ;
      RECT 8.165 0.795 8.395 1.480 ;
      RECT 9.085 0.795 9.315 0.810 ;
      RECT 11.845 0.795 12.075 1.345 ;
      RECT 12.765 0.795 12.995 1.480 ;
      RECT 13.685 0.795 13.915 1.480 ;
      RECT 14.605 0.795 14.835 1.480 ;
      RECT 9.085 0.810 9.775 0.820 ;
      RECT 10.465 0.810 11.140 0.820 ;
      RECT 9.085 0.820 9.760 1.010 ;
      RECT 10.480 0.820 11.140 1.010 ;
      RECT 2.645 0.975 2.875 1.480 ;
      RECT 10.005 0.975 10.235 1.935 ;
      RECT 16.445 0.975 16.675 1.480 ;
      RECT 9.085 1.010 9.315 1.935 ;
      RECT 10.940 1.010 11.140 1.705 ;
      RECT 7.260 1.025 7.460 2.175 ;
      RECT 1.265 1.250 1.495 1.720 ;
      RECT 3.105 1.250 3.335 2.225 ;
      RECT 3.565 1.250 3.795 1.935 ;
      RECT 9.545 1.250 9.775 1.935 ;
      RECT 13.225 1.250 13.455 2.225 ;
      RECT 5.420 1.480 5.620 1.720 ;
      RECT 4.945 1.485 5.175 1.720 ;
      RECT 11.385 1.485 11.615 1.705 ;
      RECT 7.705 1.550 7.935 1.935 ;
      RECT 10.465 1.550 10.695 1.705 ;
      RECT 0.345 1.610 0.575 2.635 ;
      RECT 5.865 1.610 6.095 2.635 ;
      RECT 14.145 1.610 14.375 2.635 ;
      RECT 15.065 1.610 15.295 1.705 ;
      RECT 15.985 1.610 16.215 2.635 ;
      RECT 4.485 1.705 4.715 1.720 ;
      RECT 10.465 1.705 11.155 1.935 ;
      RECT 11.385 1.705 12.075 1.935 ;
      RECT 15.065 1.705 15.755 1.935 ;
      RECT 1.265 1.720 1.940 1.920 ;
      RECT 4.485 1.720 5.620 1.920 ;
      RECT 1.265 1.920 1.495 2.350 ;
      RECT 4.485 1.920 4.715 1.935 ;
      RECT 4.945 1.920 5.175 2.225 ;
      RECT 9.560 1.935 9.760 2.175 ;
      RECT 10.020 1.935 10.220 2.175 ;
      RECT 11.385 1.935 11.615 2.175 ;
      RECT 15.065 1.935 15.295 2.350 ;
      RECT 7.260 2.175 9.760 2.375 ;
      RECT 10.020 2.175 11.615 2.225 ;
      RECT 10.020 2.225 11.600 2.375 ;
      RECT 0.000 2.635 17.480 2.805 ;
    LAYER met1 ;
      RECT 4.915 0.735 5.205 1.085 ;
      RECT 5.385 0.735 6.585 1.085 ;
      RECT 7.215 0.735 7.965 1.085 ;
      RECT 8.135 0.735 8.425 1.280 ;
      RECT 8.595 0.735 8.885 1.540 ;
      RECT 11.355 0.735 11.645 1.085 ;
      RECT 12.735 0.735 13.025 1.540 ;
      RECT 13.195 0.735 13.485 1.540 ;
      RECT 13.655 0.735 14.405 1.085 ;
      RECT 15.035 0.735 15.785 1.085 ;
      RECT 4.465 0.745 4.735 1.075 ;
      RECT 6.765 0.745 7.035 1.280 ;
      RECT 9.065 0.745 9.335 0.825 ;
      RECT 11.825 0.745 12.095 1.075 ;
      RECT 12.285 0.745 12.555 1.735 ;
      RECT 14.585 0.745 14.855 1.200 ;
      RECT 9.065 0.825 11.125 0.995 ;
      RECT 9.065 0.995 9.335 1.735 ;
      RECT 10.955 0.995 11.125 1.280 ;
      RECT 4.515 1.075 4.685 1.280 ;
      RECT 11.875 1.075 12.045 1.280 ;
      RECT 5.385 1.085 5.655 1.530 ;
      RECT 6.295 1.085 6.585 1.530 ;
      RECT 13.655 1.085 13.945 1.530 ;
      RECT 15.095 1.085 15.265 1.655 ;
      RECT 1.235 1.190 1.525 1.995 ;
      RECT 2.615 1.190 2.905 1.995 ;
      RECT 3.075 1.190 3.365 1.995 ;
      RECT 9.515 1.190 9.805 1.995 ;
      RECT 15.955 1.190 16.705 1.540 ;
      RECT 3.545 1.200 3.815 1.735 ;
      RECT 9.985 1.200 10.255 1.985 ;
      RECT 14.575 1.200 14.865 1.995 ;
      RECT 4.515 1.280 5.145 1.450 ;
      RECT 6.765 1.280 8.425 1.450 ;
      RECT 10.955 1.280 12.045 1.450 ;
      RECT 4.975 1.450 5.145 1.645 ;
      RECT 6.765 1.450 7.035 1.530 ;
      RECT 8.135 1.450 8.425 1.530 ;
      RECT 4.915 1.645 5.205 1.735 ;
      RECT 10.435 1.645 11.185 1.995 ;
      RECT 11.355 1.645 12.105 1.995 ;
      RECT 14.115 1.645 14.405 1.735 ;
      RECT 4.465 1.655 4.735 1.735 ;
      RECT 7.685 1.655 7.955 1.735 ;
      RECT 15.045 1.655 15.775 1.985 ;
      RECT 3.545 1.735 4.735 1.905 ;
      RECT 4.915 1.735 9.335 1.905 ;
      RECT 12.285 1.735 14.405 1.905 ;
      RECT 3.545 1.905 3.815 1.985 ;
      RECT 4.465 1.905 4.735 1.985 ;
      RECT 4.915 1.905 5.205 1.995 ;
      RECT 7.685 1.905 7.955 1.985 ;
      RECT 9.065 1.905 9.335 1.985 ;
      RECT 12.285 1.905 12.555 1.985 ;
      RECT 14.115 1.905 14.405 1.995 ;
    LAYER met2 ;
      RECT 0.375 0.370 7.445 0.540 ;
      RECT 8.195 0.370 13.425 0.540 ;
      RECT 13.715 0.370 15.265 0.540 ;
      RECT 0.375 0.540 0.545 1.190 ;
      RECT 1.755 0.540 1.925 1.280 ;
      RECT 7.275 0.540 7.445 0.735 ;
      RECT 8.195 0.540 8.365 0.735 ;
      RECT 11.415 0.540 11.585 0.735 ;
      RECT 13.255 0.540 13.425 0.735 ;
      RECT 13.715 0.540 13.885 0.735 ;
      RECT 15.095 0.540 15.265 0.735 ;
      RECT 4.915 0.735 5.205 0.825 ;
      RECT 5.835 0.735 6.585 0.825 ;
      RECT 7.215 0.735 7.965 1.085 ;
      RECT 8.135 0.735 8.425 1.085 ;
      RECT 8.595 0.735 8.885 1.280 ;
      RECT 11.355 0.735 11.645 1.085 ;
      RECT 12.735 0.735 13.025 1.280 ;
      RECT 13.195 0.735 13.485 1.540 ;
      RECT 13.655 0.735 14.405 1.085 ;
      RECT 15.035 0.735 15.785 1.085 ;
      RECT 3.135 0.825 5.605 0.995 ;
      RECT 5.835 0.825 6.985 0.995 ;
      RECT 3.135 0.995 3.305 1.190 ;
      RECT 4.915 0.995 5.205 1.085 ;
      RECT 5.435 0.995 5.605 1.735 ;
      RECT 5.835 0.995 6.585 1.085 ;
      RECT 6.815 0.995 6.985 1.280 ;
      RECT 13.715 1.085 13.885 1.735 ;
      RECT 0.315 1.190 1.065 1.540 ;
      RECT 1.235 1.190 1.525 1.995 ;
      RECT 2.615 1.190 2.905 1.280 ;
      RECT 3.075 1.190 3.365 1.995 ;
      RECT 9.515 1.190 9.805 1.280 ;
      RECT 15.955 1.190 16.705 1.280 ;
      RECT 1.755 1.280 2.905 1.450 ;
      RECT 6.815 1.280 8.885 1.450 ;
      RECT 9.515 1.280 13.025 1.450 ;
      RECT 14.175 1.280 16.705 1.450 ;
      RECT 2.615 1.450 2.905 1.995 ;
      RECT 8.595 1.450 8.885 1.540 ;
      RECT 9.515 1.450 9.805 1.995 ;
      RECT 12.735 1.450 13.025 1.540 ;
      RECT 14.175 1.450 14.345 1.645 ;
      RECT 15.955 1.450 16.705 1.540 ;
      RECT 4.915 1.645 5.205 1.995 ;
      RECT 10.435 1.645 11.185 1.995 ;
      RECT 11.355 1.645 12.105 1.735 ;
      RECT 14.115 1.645 14.405 1.995 ;
      RECT 14.575 1.645 14.865 1.995 ;
      RECT 5.435 1.735 6.065 1.905 ;
      RECT 11.355 1.735 13.885 1.905 ;
      RECT 5.895 1.905 6.065 2.190 ;
      RECT 11.355 1.905 12.105 1.995 ;
      RECT 1.295 1.995 1.465 2.190 ;
      RECT 4.975 1.995 5.145 2.190 ;
      RECT 10.495 1.995 10.665 2.190 ;
      RECT 14.635 1.995 14.805 2.190 ;
      RECT 1.295 2.190 5.145 2.360 ;
      RECT 5.895 2.190 14.805 2.360 ;
  END
END rudet_sc__detff_pedram_1

END LIBRARY
