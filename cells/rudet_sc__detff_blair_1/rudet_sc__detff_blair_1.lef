VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_blair_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_blair_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.240 BY 2.720 ;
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
        RECT 2.165 0.825 4.275 0.995 ;
      LAYER met1 ;
        RECT 2.165 0.995 2.435 1.985 ;
      LAYER met1 ;
        RECT 4.005 0.995 4.275 1.530 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.315 0.735 1.055 0.825 ;
      LAYER met1 ;
        RECT 0.315 0.825 1.465 0.995 ;
      LAYER met1 ;
        RECT 0.315 0.995 1.055 1.540 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 19.645 0.745 19.915 0.825 ;
      LAYER met1 ;
        RECT 19.235 0.825 19.915 0.995 ;
      LAYER met1 ;
        RECT 19.645 0.995 19.915 1.985 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 20.240 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 20.240 2.960 ;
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
      RECT 0.000 -0.085 20.240 0.085 ;
      RECT 0.345 0.085 0.575 0.750 ;
      RECT 8.625 0.085 8.855 0.750 ;
      RECT 10.465 0.085 10.695 0.820 ;
      RECT 12.305 0.085 12.535 0.750 ;
      RECT 16.905 0.085 17.135 0.820 ;
      RECT 18.745 0.085 18.975 0.750 ;
      RECT 1.280 0.355 1.940 0.380 ;
      RECT 2.200 0.355 2.400 0.380 ;
      RECT 3.120 0.355 3.780 0.380 ;
      RECT 4.040 0.355 4.240 0.380 ;
      RECT 4.960 0.355 5.160 0.380 ;
      RECT 9.560 0.355 10.220 0.380 ;
      RECT 13.240 0.355 14.360 0.380 ;
      RECT 15.080 0.355 15.280 0.380 ;
      RECT 16.000 0.355 16.200 0.380 ;
      RECT 19.680 0.355 19.880 0.380 ;
      RECT 1.265 0.380 1.940 0.555 ;
      RECT 2.185 0.380 2.415 2.225 ;
      RECT 3.105 0.380 3.780 0.555 ;
      RECT 4.025 0.380 4.255 2.225 ;
      RECT 4.945 0.380 5.175 1.025 ;
      RECT 9.545 0.380 10.220 0.555 ;
      RECT 13.225 0.380 14.375 0.555 ;
      RECT 15.065 0.380 15.295 1.705 ;
      RECT 15.985 0.380 16.215 1.025 ;
      RECT 19.665 0.380 19.895 2.350 ;
      RECT 5.865 0.450 6.095 0.810 ;
      RECT 6.785 0.450 7.015 1.025 ;
      RECT 7.705 0.450 7.935 0.810 ;
      RECT 11.385 0.450 11.615 1.935 ;
      RECT 17.825 0.450 18.055 1.935 ;
      RECT 1.265 0.555 1.495 0.750 ;
      RECT 1.740 0.555 1.940 1.720 ;
      RECT 3.105 0.555 3.335 0.750 ;
      RECT 3.580 0.555 3.780 1.250 ;
      RECT 9.545 0.555 9.775 0.750 ;
      RECT 10.020 0.555 10.220 1.250 ;
      RECT 13.225 0.555 13.455 0.750 ;
      RECT 13.700 0.555 13.900 0.795 ;
      RECT 14.145 0.555 14.375 0.750 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 4.485 0.795 4.715 1.345 ;
      RECT 5.405 0.795 5.635 1.480 ;
      RECT 12.765 0.795 12.995 1.480 ;
      RECT 13.685 0.795 13.915 1.025 ;
      RECT 14.605 0.795 14.835 1.480 ;
      RECT 15.525 0.795 15.755 1.345 ;
      RECT 16.445 0.795 16.675 1.480 ;
      RECT 17.365 0.795 17.595 1.480 ;
      RECT 5.865 0.810 6.540 0.820 ;
      RECT 7.705 0.810 8.380 0.820 ;
      RECT 5.880 0.820 6.540 1.010 ;
      RECT 7.720 0.820 8.380 1.010 ;
      RECT 2.645 0.975 2.875 1.480 ;
      RECT 7.245 0.975 7.475 1.480 ;
      RECT 9.085 0.975 9.315 1.480 ;
      RECT 10.925 0.975 11.155 1.935 ;
      RECT 19.205 0.975 19.435 1.480 ;
      RECT 6.340 1.010 6.540 1.250 ;
      RECT 8.180 1.010 8.380 1.250 ;
      RECT 13.700 1.025 13.900 1.720 ;
      RECT 1.265 1.250 1.495 1.720 ;
      RECT 3.105 1.250 3.335 2.225 ;
      RECT 3.565 1.250 3.795 1.935 ;
      RECT 5.865 1.250 6.095 1.920 ;
      RECT 6.325 1.250 6.555 1.480 ;
      RECT 7.705 1.250 7.935 1.935 ;
      RECT 8.165 1.250 8.395 1.935 ;
      RECT 10.005 1.250 10.235 1.720 ;
      RECT 6.340 1.480 6.540 1.720 ;
      RECT 16.460 1.480 16.660 1.720 ;
      RECT 4.945 1.485 5.175 1.720 ;
      RECT 14.145 1.485 14.375 2.225 ;
      RECT 15.985 1.485 16.215 1.720 ;
      RECT 6.785 1.550 7.015 1.720 ;
      RECT 10.465 1.550 10.695 2.635 ;
      RECT 16.905 1.550 17.135 2.635 ;
      RECT 0.345 1.610 0.575 2.635 ;
      RECT 8.625 1.610 8.855 2.635 ;
      RECT 9.545 1.610 9.775 1.720 ;
      RECT 12.305 1.610 12.535 2.635 ;
      RECT 13.225 1.610 13.455 1.720 ;
      RECT 18.745 1.610 18.975 2.635 ;
      RECT 4.485 1.705 4.715 1.720 ;
      RECT 11.845 1.705 12.075 1.935 ;
      RECT 15.065 1.705 15.755 1.935 ;
      RECT 1.265 1.720 1.940 1.920 ;
      RECT 4.485 1.720 5.175 1.920 ;
      RECT 6.340 1.720 7.015 1.920 ;
      RECT 9.545 1.720 10.235 1.920 ;
      RECT 13.225 1.720 13.900 1.920 ;
      RECT 15.985 1.720 16.660 1.920 ;
      RECT 1.265 1.920 1.495 2.350 ;
      RECT 4.485 1.920 4.715 1.935 ;
      RECT 4.945 1.920 5.175 2.175 ;
      RECT 9.545 1.920 9.775 2.350 ;
      RECT 10.005 1.920 10.235 1.935 ;
      RECT 13.225 1.920 13.455 2.350 ;
      RECT 15.985 1.920 16.215 2.225 ;
      RECT 8.180 1.935 8.380 2.175 ;
      RECT 10.940 1.935 11.140 2.175 ;
      RECT 11.860 1.935 12.060 2.175 ;
      RECT 15.065 1.935 15.295 2.225 ;
      RECT 4.945 2.175 8.380 2.225 ;
      RECT 10.940 2.175 12.060 2.375 ;
      RECT 4.960 2.225 8.380 2.375 ;
      RECT 0.000 2.635 20.240 2.805 ;
    LAYER met1 ;
      RECT 4.455 0.735 4.745 1.085 ;
      RECT 4.915 0.735 5.205 1.735 ;
      RECT 5.375 0.735 5.665 1.540 ;
      RECT 11.815 0.735 13.015 1.085 ;
      RECT 13.195 0.735 13.485 1.085 ;
      RECT 13.655 0.735 13.945 1.085 ;
      RECT 14.115 0.735 14.405 1.085 ;
      RECT 15.495 0.735 15.785 1.085 ;
      RECT 15.955 0.735 16.245 1.540 ;
      RECT 16.415 0.735 16.705 1.540 ;
      RECT 16.875 0.735 17.165 1.085 ;
      RECT 18.255 0.735 18.545 1.085 ;
      RECT 6.765 0.745 7.035 0.825 ;
      RECT 11.365 0.745 11.635 0.825 ;
      RECT 14.575 0.745 14.865 1.540 ;
      RECT 15.045 0.745 15.315 1.655 ;
      RECT 17.335 0.745 17.625 1.995 ;
      RECT 17.805 0.745 18.075 1.200 ;
      RECT 5.895 0.825 11.635 0.995 ;
      RECT 5.895 0.995 6.065 1.200 ;
      RECT 6.765 0.995 7.035 1.075 ;
      RECT 11.365 0.995 11.635 1.985 ;
      RECT 12.745 1.085 13.015 1.530 ;
      RECT 13.255 1.085 13.425 1.280 ;
      RECT 14.175 1.085 14.345 1.280 ;
      RECT 16.935 1.085 17.105 1.735 ;
      RECT 18.315 1.085 18.485 1.645 ;
      RECT 1.235 1.190 1.985 1.540 ;
      RECT 2.615 1.190 2.905 1.995 ;
      RECT 3.075 1.190 3.365 1.995 ;
      RECT 6.295 1.190 6.585 1.540 ;
      RECT 7.215 1.190 7.505 1.540 ;
      RECT 7.675 1.190 7.965 1.735 ;
      RECT 3.545 1.200 3.815 1.735 ;
      RECT 5.845 1.200 6.115 1.530 ;
      RECT 8.145 1.200 8.415 1.280 ;
      RECT 9.065 1.200 9.335 1.280 ;
      RECT 9.985 1.200 10.255 1.280 ;
      RECT 10.905 1.200 11.175 1.280 ;
      RECT 17.795 1.200 18.085 1.995 ;
      RECT 19.175 1.200 19.465 1.645 ;
      RECT 8.145 1.280 9.335 1.450 ;
      RECT 9.985 1.280 11.175 1.450 ;
      RECT 13.255 1.280 14.345 1.450 ;
      RECT 8.145 1.450 8.415 1.985 ;
      RECT 9.065 1.450 9.335 1.530 ;
      RECT 9.985 1.450 10.255 1.985 ;
      RECT 10.905 1.450 11.175 1.985 ;
      RECT 1.235 1.540 1.525 1.985 ;
      RECT 13.655 1.645 14.405 1.735 ;
      RECT 18.255 1.645 19.465 1.995 ;
      RECT 4.465 1.655 4.735 1.735 ;
      RECT 11.825 1.655 12.095 1.735 ;
      RECT 15.045 1.655 15.775 1.735 ;
      RECT 3.545 1.735 4.735 1.905 ;
      RECT 4.915 1.735 7.965 1.905 ;
      RECT 11.825 1.735 14.405 1.905 ;
      RECT 15.045 1.735 17.105 1.905 ;
      RECT 3.545 1.905 3.815 1.985 ;
      RECT 4.465 1.905 4.735 1.985 ;
      RECT 4.915 1.905 5.205 1.995 ;
      RECT 7.675 1.905 7.965 1.985 ;
      RECT 11.825 1.905 12.095 1.985 ;
      RECT 13.655 1.905 14.405 1.995 ;
      RECT 15.045 1.905 15.775 1.985 ;
    LAYER met2 ;
      RECT 0.375 0.370 13.425 0.540 ;
      RECT 13.715 0.370 18.945 0.540 ;
      RECT 0.375 0.540 0.545 0.735 ;
      RECT 4.515 0.540 4.685 0.735 ;
      RECT 7.275 0.540 7.445 1.190 ;
      RECT 13.255 0.540 13.425 0.735 ;
      RECT 13.715 0.540 13.885 0.735 ;
      RECT 18.775 0.540 18.945 1.280 ;
      RECT 0.315 0.735 0.605 1.540 ;
      RECT 4.455 0.735 4.745 1.085 ;
      RECT 4.915 0.735 5.205 1.280 ;
      RECT 5.375 0.735 5.665 1.280 ;
      RECT 11.815 0.735 12.565 0.825 ;
      RECT 13.195 0.735 13.485 1.085 ;
      RECT 13.655 0.735 13.945 1.085 ;
      RECT 14.115 0.735 14.405 0.825 ;
      RECT 15.495 0.735 15.785 0.825 ;
      RECT 15.955 0.735 16.245 1.540 ;
      RECT 16.415 0.735 16.705 1.280 ;
      RECT 16.875 0.735 17.165 0.825 ;
      RECT 18.255 0.735 18.545 0.825 ;
      RECT 5.895 0.825 6.985 0.995 ;
      RECT 7.735 0.825 12.565 0.995 ;
      RECT 14.115 0.825 15.785 0.995 ;
      RECT 16.875 0.825 18.545 0.995 ;
      RECT 5.895 0.995 6.065 1.280 ;
      RECT 6.815 0.995 6.985 1.735 ;
      RECT 7.735 0.995 7.905 1.190 ;
      RECT 11.815 0.995 12.565 1.085 ;
      RECT 14.115 0.995 14.405 1.085 ;
      RECT 15.495 0.995 15.785 1.085 ;
      RECT 16.875 0.995 17.165 1.085 ;
      RECT 18.255 0.995 18.545 1.085 ;
      RECT 1.235 1.190 1.985 1.280 ;
      RECT 2.615 1.190 2.905 1.280 ;
      RECT 3.075 1.190 3.365 1.280 ;
      RECT 6.295 1.190 6.585 1.540 ;
      RECT 7.215 1.190 7.505 1.540 ;
      RECT 7.675 1.190 7.965 1.540 ;
      RECT 14.575 1.190 14.865 1.280 ;
      RECT 17.335 1.190 17.625 1.280 ;
      RECT 0.835 1.280 2.905 1.450 ;
      RECT 3.075 1.280 5.205 1.450 ;
      RECT 5.375 1.280 6.065 1.450 ;
      RECT 8.195 1.280 14.865 1.450 ;
      RECT 16.415 1.280 18.945 1.450 ;
      RECT 0.835 1.450 1.005 2.190 ;
      RECT 1.235 1.450 1.985 1.540 ;
      RECT 2.615 1.450 2.905 1.995 ;
      RECT 3.075 1.450 3.365 1.995 ;
      RECT 4.915 1.450 5.205 1.995 ;
      RECT 5.375 1.450 5.665 1.540 ;
      RECT 8.195 1.450 8.365 1.735 ;
      RECT 14.575 1.450 14.865 1.540 ;
      RECT 16.415 1.450 16.705 1.540 ;
      RECT 17.335 1.450 17.625 1.995 ;
      RECT 5.435 1.540 5.605 2.190 ;
      RECT 6.355 1.540 6.525 2.190 ;
      RECT 16.015 1.540 16.185 1.735 ;
      RECT 13.655 1.645 14.405 1.735 ;
      RECT 17.795 1.645 18.085 1.995 ;
      RECT 18.255 1.645 19.465 1.995 ;
      RECT 6.815 1.735 8.365 1.905 ;
      RECT 13.655 1.735 16.185 1.905 ;
      RECT 13.655 1.905 14.405 1.995 ;
      RECT 17.855 1.995 18.025 2.190 ;
      RECT 0.835 2.190 5.605 2.360 ;
      RECT 6.355 2.190 18.025 2.360 ;
  END
END rudet_sc__detff_blair_1

END LIBRARY
