VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_khan_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_khan_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.240 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.205 0.745 13.475 1.280 ;
      LAYER met1 ;
        RECT 15.045 0.745 15.315 0.825 ;
      LAYER met1 ;
        RECT 11.415 0.825 12.505 0.995 ;
      LAYER met1 ;
        RECT 14.635 0.825 15.315 0.995 ;
      LAYER met1 ;
        RECT 11.415 0.995 11.585 1.200 ;
      LAYER met1 ;
        RECT 12.335 0.995 12.505 1.280 ;
      LAYER met1 ;
        RECT 14.635 0.995 14.805 1.280 ;
      LAYER met1 ;
        RECT 15.045 0.995 15.315 1.075 ;
      LAYER met1 ;
        RECT 11.365 1.200 11.635 1.985 ;
      LAYER met1 ;
        RECT 12.335 1.280 14.805 1.450 ;
      LAYER met1 ;
        RECT 13.205 1.450 13.475 1.530 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.145 0.745 8.415 0.825 ;
      LAYER met1 ;
        RECT 9.515 0.745 10.265 0.825 ;
      LAYER met1 ;
        RECT 8.145 0.825 10.265 0.995 ;
      LAYER met1 ;
        RECT 8.145 0.995 8.415 1.075 ;
      LAYER met1 ;
        RECT 9.515 0.995 10.265 1.540 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.245 0.745 1.515 0.825 ;
      LAYER met1 ;
        RECT 1.245 0.825 1.925 0.995 ;
      LAYER met1 ;
        RECT 1.245 0.995 1.515 1.075 ;
      LAYER met1 ;
        RECT 1.295 1.075 1.465 1.655 ;
      LAYER met1 ;
        RECT 1.245 1.655 1.975 1.985 ;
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
      RECT 2.185 0.085 2.415 0.820 ;
      RECT 5.865 0.085 6.095 0.750 ;
      RECT 11.385 0.085 11.615 0.750 ;
      RECT 16.905 0.085 17.135 0.750 ;
      RECT 18.745 0.085 18.975 0.820 ;
      RECT 1.280 0.355 1.480 0.380 ;
      RECT 4.040 0.355 4.240 0.380 ;
      RECT 4.960 0.355 5.620 0.380 ;
      RECT 6.800 0.355 7.920 0.380 ;
      RECT 8.640 0.355 9.300 0.380 ;
      RECT 12.320 0.355 12.980 0.380 ;
      RECT 13.240 0.355 13.440 0.380 ;
      RECT 14.160 0.355 14.820 0.380 ;
      RECT 15.080 0.355 15.280 0.380 ;
      RECT 16.000 0.355 16.200 0.380 ;
      RECT 17.840 0.355 18.040 0.380 ;
      RECT 1.265 0.380 1.495 1.025 ;
      RECT 4.025 0.380 4.255 1.025 ;
      RECT 4.945 0.380 5.620 0.555 ;
      RECT 6.785 0.380 7.935 0.555 ;
      RECT 8.625 0.380 9.300 0.555 ;
      RECT 12.305 0.380 12.980 0.555 ;
      RECT 13.225 0.380 13.455 2.225 ;
      RECT 14.145 0.380 14.820 0.555 ;
      RECT 15.065 0.380 15.295 1.025 ;
      RECT 15.985 0.380 16.215 1.025 ;
      RECT 17.825 0.380 18.055 1.025 ;
      RECT 3.105 0.450 3.335 0.810 ;
      RECT 19.665 0.450 19.895 1.935 ;
      RECT 4.945 0.555 5.175 0.750 ;
      RECT 5.420 0.555 5.620 1.705 ;
      RECT 6.785 0.555 7.015 2.350 ;
      RECT 7.705 0.555 7.935 0.750 ;
      RECT 8.625 0.555 8.855 0.750 ;
      RECT 9.100 0.555 9.300 1.250 ;
      RECT 12.305 0.555 12.535 0.750 ;
      RECT 12.780 0.555 12.980 0.795 ;
      RECT 14.145 0.555 14.375 0.750 ;
      RECT 14.620 0.555 14.820 1.705 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 2.645 0.795 2.875 1.345 ;
      RECT 4.485 0.795 4.715 1.480 ;
      RECT 6.325 0.795 6.555 1.480 ;
      RECT 7.245 0.795 7.475 1.345 ;
      RECT 8.165 0.795 8.395 1.345 ;
      RECT 9.545 0.795 10.235 1.025 ;
      RECT 10.465 0.795 11.155 1.025 ;
      RECT 12.765 0.795 12.995 1.025 ;
      RECT 13.685 0.795 13.915 1.345 ;
      RECT 15.525 0.795 15.755 1.480 ;
      RECT 17.365 0.795 17.595 1.480 ;
      RECT 19.205 0.795 19.435 1.480 ;
      RECT 3.105 0.810 3.780 0.820 ;
      RECT 3.120 0.820 3.780 1.010 ;
      RECT 11.845 0.975 12.075 1.480 ;
      RECT 3.580 1.010 3.780 1.720 ;
      RECT 10.005 1.025 10.235 1.345 ;
      RECT 10.940 1.025 11.140 1.720 ;
      RECT 4.945 1.250 5.175 1.935 ;
      RECT 9.085 1.250 9.315 1.935 ;
      RECT 11.385 1.250 11.615 2.225 ;
      RECT 7.705 1.485 7.935 1.705 ;
      RECT 8.625 1.485 8.855 2.225 ;
      RECT 12.305 1.485 12.535 1.705 ;
      RECT 14.145 1.485 14.375 2.175 ;
      RECT 2.185 1.550 2.415 2.635 ;
      RECT 3.105 1.550 3.335 1.720 ;
      RECT 4.025 1.550 4.255 1.720 ;
      RECT 15.065 1.550 15.295 1.935 ;
      RECT 15.985 1.550 16.215 1.705 ;
      RECT 18.745 1.550 18.975 2.635 ;
      RECT 0.345 1.610 0.575 2.635 ;
      RECT 1.265 1.610 1.495 1.705 ;
      RECT 5.865 1.610 6.095 2.635 ;
      RECT 9.545 1.610 9.775 2.635 ;
      RECT 10.465 1.610 10.695 1.720 ;
      RECT 16.905 1.610 17.135 2.635 ;
      RECT 17.825 1.610 18.055 1.705 ;
      RECT 1.265 1.705 1.955 1.935 ;
      RECT 2.645 1.705 2.875 1.935 ;
      RECT 5.405 1.705 5.635 1.935 ;
      RECT 7.245 1.705 8.395 1.935 ;
      RECT 12.305 1.705 12.995 1.935 ;
      RECT 14.605 1.705 14.835 1.935 ;
      RECT 15.985 1.705 16.675 1.935 ;
      RECT 17.825 1.705 18.515 1.935 ;
      RECT 3.105 1.720 4.255 1.920 ;
      RECT 10.465 1.720 11.140 1.920 ;
      RECT 10.465 1.920 10.695 2.350 ;
      RECT 1.265 1.935 1.495 2.350 ;
      RECT 2.660 1.935 2.860 2.175 ;
      RECT 5.420 1.935 5.620 2.175 ;
      RECT 7.705 1.935 7.935 2.225 ;
      RECT 12.305 1.935 12.535 2.225 ;
      RECT 16.000 1.935 16.200 2.175 ;
      RECT 17.825 1.935 18.055 2.350 ;
      RECT 2.660 2.175 5.620 2.375 ;
      RECT 14.145 2.175 16.200 2.225 ;
      RECT 14.160 2.225 16.200 2.375 ;
      RECT 0.000 2.635 20.240 2.805 ;
    LAYER met1 ;
      RECT 2.615 0.735 3.365 1.085 ;
      RECT 4.455 0.735 4.745 1.530 ;
      RECT 5.835 0.735 6.585 0.825 ;
      RECT 7.225 0.735 7.965 1.085 ;
      RECT 10.435 0.735 11.185 1.085 ;
      RECT 12.735 0.735 13.025 1.085 ;
      RECT 13.655 0.735 14.405 1.085 ;
      RECT 15.495 0.735 15.785 1.540 ;
      RECT 16.875 0.735 17.165 1.085 ;
      RECT 19.635 0.735 19.925 1.985 ;
      RECT 0.785 0.745 1.055 1.200 ;
      RECT 4.005 0.745 4.275 0.825 ;
      RECT 6.755 0.745 7.045 1.540 ;
      RECT 15.955 0.745 16.245 1.190 ;
      RECT 17.335 0.745 17.625 1.995 ;
      RECT 17.805 0.745 18.075 1.075 ;
      RECT 19.185 0.745 19.455 1.200 ;
      RECT 3.595 0.825 4.275 0.995 ;
      RECT 5.435 0.825 6.585 0.995 ;
      RECT 3.595 0.995 3.765 1.645 ;
      RECT 4.005 0.995 4.275 1.075 ;
      RECT 5.435 0.995 5.605 1.280 ;
      RECT 5.835 0.995 6.585 1.085 ;
      RECT 17.855 1.075 18.025 1.645 ;
      RECT 6.295 1.085 6.585 1.530 ;
      RECT 16.935 1.085 17.105 1.645 ;
      RECT 11.815 1.190 12.105 1.540 ;
      RECT 15.955 1.190 16.705 1.985 ;
      RECT 0.775 1.200 1.065 1.645 ;
      RECT 4.925 1.200 5.195 1.280 ;
      RECT 9.065 1.200 9.335 1.280 ;
      RECT 19.175 1.200 19.465 1.645 ;
      RECT 4.925 1.280 5.605 1.450 ;
      RECT 8.195 1.280 9.335 1.450 ;
      RECT 4.925 1.450 5.195 1.985 ;
      RECT 8.195 1.450 8.365 1.655 ;
      RECT 9.065 1.450 9.335 1.985 ;
      RECT 0.315 1.645 1.065 1.995 ;
      RECT 2.615 1.645 3.365 1.995 ;
      RECT 3.535 1.645 4.285 1.995 ;
      RECT 8.595 1.645 8.885 1.995 ;
      RECT 12.275 1.645 13.025 1.735 ;
      RECT 15.035 1.645 15.325 1.995 ;
      RECT 16.875 1.645 17.165 1.995 ;
      RECT 17.795 1.645 19.465 1.995 ;
      RECT 5.385 1.655 5.655 1.735 ;
      RECT 7.225 1.655 8.415 1.735 ;
      RECT 14.585 1.655 14.855 1.735 ;
      RECT 5.385 1.735 8.415 1.905 ;
      RECT 12.275 1.735 14.855 1.905 ;
      RECT 5.385 1.905 5.655 1.985 ;
      RECT 7.225 1.905 8.415 1.985 ;
      RECT 12.275 1.905 13.025 1.995 ;
      RECT 14.585 1.905 14.855 1.985 ;
    LAYER met2 ;
      RECT 4.515 0.370 12.505 0.540 ;
      RECT 16.935 0.370 19.865 0.540 ;
      RECT 4.515 0.540 4.685 0.735 ;
      RECT 7.735 0.540 7.905 0.735 ;
      RECT 10.955 0.540 11.125 0.735 ;
      RECT 12.335 0.540 12.505 0.825 ;
      RECT 16.935 0.540 17.105 0.735 ;
      RECT 19.695 0.540 19.865 0.735 ;
      RECT 2.615 0.735 3.365 1.085 ;
      RECT 4.455 0.735 4.745 1.085 ;
      RECT 5.835 0.735 6.585 0.825 ;
      RECT 7.675 0.735 7.965 1.085 ;
      RECT 10.435 0.735 11.185 1.085 ;
      RECT 12.735 0.735 13.025 0.825 ;
      RECT 13.655 0.735 14.405 0.825 ;
      RECT 15.495 0.735 15.785 1.280 ;
      RECT 16.875 0.735 17.165 1.085 ;
      RECT 19.635 0.735 19.925 1.540 ;
      RECT 5.835 0.825 7.445 0.995 ;
      RECT 12.335 0.825 14.405 0.995 ;
      RECT 5.835 0.995 6.585 1.085 ;
      RECT 7.275 0.995 7.445 1.280 ;
      RECT 12.735 0.995 13.025 1.085 ;
      RECT 13.655 0.995 14.405 1.085 ;
      RECT 3.135 1.085 3.305 1.280 ;
      RECT 6.755 1.190 7.045 1.280 ;
      RECT 9.515 1.190 10.265 1.280 ;
      RECT 11.815 1.190 12.105 1.280 ;
      RECT 15.955 1.190 16.705 1.280 ;
      RECT 17.335 1.190 17.625 1.280 ;
      RECT 3.135 1.280 7.045 1.450 ;
      RECT 7.275 1.280 9.285 1.450 ;
      RECT 9.515 1.280 15.785 1.450 ;
      RECT 15.955 1.280 17.625 1.450 ;
      RECT 6.755 1.450 7.045 1.540 ;
      RECT 9.115 1.450 9.285 1.735 ;
      RECT 9.515 1.450 10.265 1.540 ;
      RECT 11.815 1.450 12.105 1.540 ;
      RECT 15.495 1.450 15.785 1.540 ;
      RECT 15.955 1.450 16.705 1.540 ;
      RECT 17.335 1.450 17.625 1.995 ;
      RECT 0.315 1.645 1.065 1.995 ;
      RECT 2.615 1.645 3.365 1.995 ;
      RECT 3.535 1.645 4.285 1.995 ;
      RECT 8.595 1.645 8.885 1.995 ;
      RECT 12.275 1.645 13.025 1.735 ;
      RECT 15.035 1.645 15.325 1.735 ;
      RECT 16.875 1.645 17.165 1.735 ;
      RECT 17.795 1.645 19.465 1.995 ;
      RECT 9.115 1.735 13.025 1.905 ;
      RECT 15.035 1.735 17.165 1.905 ;
      RECT 12.275 1.905 13.025 1.995 ;
      RECT 15.035 1.905 15.325 1.995 ;
      RECT 16.875 1.905 17.165 1.995 ;
      RECT 0.835 1.995 1.005 2.190 ;
      RECT 2.675 1.995 2.845 2.190 ;
      RECT 3.595 1.995 3.765 2.190 ;
      RECT 8.655 1.995 8.825 2.190 ;
      RECT 17.855 1.995 19.405 2.190 ;
      RECT 0.835 2.190 2.845 2.360 ;
      RECT 3.595 2.190 19.405 2.360 ;
  END
END rudet_sc__detff_khan_1

END LIBRARY
