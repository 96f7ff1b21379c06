VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_proposed_2
  CLASS CORE ;
  FOREIGN rudet_sc__detff_proposed_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.400 BY 2.720 ;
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
        RECT 16.885 0.825 17.565 0.995 ;
      LAYER met1 ;
        RECT 16.885 0.995 17.155 1.985 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 18.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 18.400 2.960 ;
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
      RECT 0.000 -0.085 18.400 0.085 ;
      RECT 0.345 0.085 0.575 0.820 ;
      RECT 4.025 0.085 4.255 0.750 ;
      RECT 5.865 0.085 6.095 0.750 ;
      RECT 9.545 0.085 9.775 0.750 ;
      RECT 11.385 0.085 11.615 0.750 ;
      RECT 15.985 0.085 16.215 0.750 ;
      RECT 17.825 0.085 18.055 0.750 ;
      RECT 2.200 0.355 2.400 0.380 ;
      RECT 3.120 0.355 3.780 0.380 ;
      RECT 4.960 0.355 5.160 0.380 ;
      RECT 7.720 0.355 7.920 0.380 ;
      RECT 8.640 0.355 8.840 0.380 ;
      RECT 10.480 0.355 10.680 0.380 ;
      RECT 12.320 0.355 12.520 0.380 ;
      RECT 12.780 0.355 13.440 0.380 ;
      RECT 14.160 0.355 14.360 0.380 ;
      RECT 15.080 0.355 15.280 0.380 ;
      RECT 16.920 0.355 17.120 0.380 ;
      RECT 2.185 0.380 2.415 1.025 ;
      RECT 3.105 0.380 3.780 0.555 ;
      RECT 4.945 0.380 5.175 1.935 ;
      RECT 7.705 0.380 7.935 1.025 ;
      RECT 8.625 0.380 8.855 1.935 ;
      RECT 10.465 0.380 10.695 1.935 ;
      RECT 12.305 0.380 12.535 1.705 ;
      RECT 12.780 0.380 13.455 0.555 ;
      RECT 14.145 0.380 14.375 1.705 ;
      RECT 15.065 0.380 15.295 1.025 ;
      RECT 16.905 0.380 17.135 2.350 ;
      RECT 1.265 0.450 1.495 0.795 ;
      RECT 6.785 0.450 7.015 0.810 ;
      RECT 3.105 0.555 3.335 0.750 ;
      RECT 3.580 0.555 3.780 0.795 ;
      RECT 12.780 0.555 12.980 0.795 ;
      RECT 13.225 0.555 13.455 0.750 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 1.265 0.795 1.955 1.025 ;
      RECT 3.565 0.795 3.795 1.480 ;
      RECT 4.485 0.795 4.715 1.480 ;
      RECT 5.405 0.795 5.635 1.480 ;
      RECT 6.325 0.795 6.555 1.480 ;
      RECT 8.165 0.795 8.395 1.935 ;
      RECT 10.005 0.795 10.235 1.345 ;
      RECT 10.925 0.795 11.155 1.480 ;
      RECT 11.845 0.795 12.075 1.345 ;
      RECT 12.765 0.795 12.995 1.480 ;
      RECT 13.685 0.795 13.915 1.345 ;
      RECT 14.605 0.795 14.835 1.345 ;
      RECT 16.445 0.795 16.675 1.480 ;
      RECT 6.785 0.810 7.460 0.820 ;
      RECT 6.800 0.820 7.460 1.010 ;
      RECT 2.645 0.975 2.875 1.480 ;
      RECT 17.365 0.975 17.595 1.480 ;
      RECT 7.260 1.010 7.460 1.720 ;
      RECT 9.085 1.250 9.315 1.935 ;
      RECT 3.580 1.480 3.780 1.720 ;
      RECT 13.225 1.485 13.455 1.705 ;
      RECT 15.065 1.485 15.295 2.225 ;
      RECT 0.345 1.550 0.575 2.635 ;
      RECT 1.265 1.550 1.495 1.705 ;
      RECT 2.185 1.550 2.415 1.720 ;
      RECT 3.105 1.550 3.335 1.720 ;
      RECT 4.025 1.550 4.255 2.635 ;
      RECT 5.865 1.550 6.095 2.635 ;
      RECT 6.785 1.550 7.015 1.720 ;
      RECT 7.705 1.550 7.935 1.720 ;
      RECT 9.545 1.550 9.775 2.635 ;
      RECT 11.385 1.610 11.615 2.635 ;
      RECT 15.985 1.610 16.215 2.635 ;
      RECT 17.825 1.610 18.055 2.635 ;
      RECT 1.265 1.705 1.955 1.720 ;
      RECT 11.845 1.705 12.535 1.935 ;
      RECT 13.225 1.705 13.915 1.935 ;
      RECT 14.145 1.705 14.835 1.935 ;
      RECT 1.265 1.720 2.415 1.920 ;
      RECT 3.105 1.720 3.780 1.920 ;
      RECT 6.785 1.720 7.935 1.920 ;
      RECT 1.265 1.920 1.955 1.935 ;
      RECT 8.180 1.935 8.380 2.175 ;
      RECT 9.100 1.935 9.300 2.175 ;
      RECT 12.305 1.935 12.535 2.350 ;
      RECT 13.225 1.935 13.455 2.225 ;
      RECT 14.145 1.935 14.375 2.225 ;
      RECT 8.180 2.175 9.300 2.375 ;
      RECT 0.000 2.635 18.400 2.805 ;
    LAYER met1 ;
      RECT 3.535 0.735 4.745 1.085 ;
      RECT 5.375 0.735 6.125 1.085 ;
      RECT 8.595 0.735 8.885 1.985 ;
      RECT 9.515 0.735 10.265 1.085 ;
      RECT 10.895 0.735 11.185 1.530 ;
      RECT 11.355 0.735 12.105 1.085 ;
      RECT 12.275 0.735 12.565 1.645 ;
      RECT 13.655 0.735 13.945 1.085 ;
      RECT 14.575 0.735 14.865 1.085 ;
      RECT 15.035 0.735 15.325 1.085 ;
      RECT 0.785 0.745 1.055 1.200 ;
      RECT 1.245 0.745 1.975 1.075 ;
      RECT 4.925 0.745 5.195 1.200 ;
      RECT 6.305 0.745 6.575 1.200 ;
      RECT 7.675 0.745 7.965 1.190 ;
      RECT 8.145 0.745 8.415 1.985 ;
      RECT 10.435 0.745 10.725 1.985 ;
      RECT 12.745 0.745 13.015 1.200 ;
      RECT 14.125 0.745 14.395 1.655 ;
      RECT 16.415 0.745 16.705 1.190 ;
      RECT 1.295 1.075 1.465 1.655 ;
      RECT 3.535 1.085 3.825 1.530 ;
      RECT 4.455 1.085 4.745 1.530 ;
      RECT 5.375 1.085 5.665 1.530 ;
      RECT 7.215 1.190 7.965 1.540 ;
      RECT 13.195 1.190 13.485 1.645 ;
      RECT 15.495 1.190 16.705 1.280 ;
      RECT 17.335 1.190 18.085 1.540 ;
      RECT 0.775 1.200 1.065 1.645 ;
      RECT 4.915 1.200 5.205 1.995 ;
      RECT 6.295 1.200 6.585 1.645 ;
      RECT 9.065 1.200 9.335 1.735 ;
      RECT 12.735 1.200 13.025 1.995 ;
      RECT 14.635 1.280 16.705 1.450 ;
      RECT 14.635 1.450 14.805 1.655 ;
      RECT 15.495 1.450 16.705 1.540 ;
      RECT 15.495 1.540 15.785 1.995 ;
      RECT 0.315 1.645 1.065 1.995 ;
      RECT 6.295 1.645 7.045 1.995 ;
      RECT 9.975 1.645 10.265 1.735 ;
      RECT 11.815 1.645 12.565 1.995 ;
      RECT 13.195 1.645 13.935 1.995 ;
      RECT 15.035 1.645 15.325 1.995 ;
      RECT 1.245 1.655 1.975 1.985 ;
      RECT 14.125 1.655 14.855 1.985 ;
      RECT 9.065 1.735 10.265 1.905 ;
      RECT 9.065 1.905 9.335 1.985 ;
      RECT 9.975 1.905 10.265 1.995 ;
    LAYER met2 ;
      RECT 3.135 0.370 14.805 0.540 ;
      RECT 3.135 0.540 3.305 0.735 ;
      RECT 11.875 0.540 12.045 0.735 ;
      RECT 14.635 0.540 14.805 0.735 ;
      RECT 3.075 0.735 3.365 1.085 ;
      RECT 3.535 0.735 4.745 0.825 ;
      RECT 5.375 0.735 6.125 0.825 ;
      RECT 8.595 0.735 8.885 1.280 ;
      RECT 9.515 0.735 10.265 0.825 ;
      RECT 10.895 0.735 11.185 0.825 ;
      RECT 11.355 0.735 12.105 1.085 ;
      RECT 12.275 0.735 12.565 0.825 ;
      RECT 13.655 0.735 13.945 0.825 ;
      RECT 14.575 0.735 14.865 1.085 ;
      RECT 15.035 0.735 15.325 1.085 ;
      RECT 3.535 0.825 6.125 0.995 ;
      RECT 9.115 0.825 11.185 0.995 ;
      RECT 12.275 0.825 13.945 0.995 ;
      RECT 3.535 0.995 4.745 1.085 ;
      RECT 5.375 0.995 6.125 1.085 ;
      RECT 9.115 0.995 9.285 1.280 ;
      RECT 9.515 0.995 10.265 1.085 ;
      RECT 10.895 0.995 11.185 1.085 ;
      RECT 12.275 0.995 12.565 1.085 ;
      RECT 13.655 0.995 13.945 1.085 ;
      RECT 15.095 1.085 15.265 1.280 ;
      RECT 2.155 1.190 2.445 1.735 ;
      RECT 7.215 1.190 7.965 1.280 ;
      RECT 10.435 1.190 10.725 1.280 ;
      RECT 13.195 1.190 13.485 1.280 ;
      RECT 15.495 1.190 16.705 1.280 ;
      RECT 17.335 1.190 18.085 1.280 ;
      RECT 3.595 1.280 7.965 1.450 ;
      RECT 8.595 1.280 9.285 1.450 ;
      RECT 9.575 1.280 15.265 1.450 ;
      RECT 15.495 1.280 18.085 1.450 ;
      RECT 3.595 1.450 3.765 1.735 ;
      RECT 7.215 1.450 7.965 1.540 ;
      RECT 8.595 1.450 8.885 1.540 ;
      RECT 9.575 1.450 9.745 1.735 ;
      RECT 10.435 1.450 10.725 1.540 ;
      RECT 13.195 1.450 13.485 1.995 ;
      RECT 15.495 1.450 16.705 1.540 ;
      RECT 17.335 1.450 18.085 1.540 ;
      RECT 15.495 1.540 15.785 1.995 ;
      RECT 0.315 1.645 1.065 1.995 ;
      RECT 4.915 1.645 5.205 1.995 ;
      RECT 6.295 1.645 7.045 1.735 ;
      RECT 9.975 1.645 10.265 1.735 ;
      RECT 11.815 1.645 12.565 1.735 ;
      RECT 12.735 1.645 13.025 1.995 ;
      RECT 15.035 1.645 15.325 1.995 ;
      RECT 2.155 1.735 3.765 1.905 ;
      RECT 6.295 1.735 9.745 1.905 ;
      RECT 9.975 1.735 12.565 1.905 ;
      RECT 2.155 1.905 2.445 1.995 ;
      RECT 6.295 1.905 7.045 1.995 ;
      RECT 9.975 1.905 10.265 1.995 ;
      RECT 11.815 1.905 12.565 1.995 ;
      RECT 0.835 1.995 1.005 2.190 ;
      RECT 4.975 1.995 5.145 2.190 ;
      RECT 12.795 1.995 12.965 2.190 ;
      RECT 15.095 1.995 15.265 2.190 ;
      RECT 0.835 2.190 15.265 2.360 ;
  END
END rudet_sc__detff_proposed_2

END LIBRARY
