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
        RECT 3.995 0.745 4.285 0.825 ;
      LAYER met1 ;
        RECT 3.995 0.825 4.685 0.995 ;
      LAYER met1 ;
        RECT 3.995 0.995 4.285 1.190 ;
      LAYER met1 ;
        RECT 3.535 1.190 4.285 1.540 ;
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
        RECT 16.885 0.825 17.565 0.995 ;
      LAYER met1 ;
        RECT 16.885 0.995 17.155 1.075 ;
      LAYER met1 ;
        RECT 16.935 1.075 17.105 1.655 ;
      LAYER met1 ;
        RECT 16.425 1.655 17.155 1.985 ;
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
      RECT 0.345 0.085 0.575 0.750 ;
      RECT 2.185 0.085 2.415 0.820 ;
      RECT 5.865 0.085 6.095 0.750 ;
      RECT 12.305 0.085 12.535 0.750 ;
      RECT 14.145 0.085 14.375 0.820 ;
      RECT 15.985 0.085 16.215 0.750 ;
      RECT 17.825 0.085 18.055 0.750 ;
      RECT 1.280 0.355 1.940 0.380 ;
      RECT 4.040 0.355 4.240 0.380 ;
      RECT 4.960 0.355 5.160 0.380 ;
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
      RECT 4.945 0.380 5.175 1.920 ;
      RECT 6.785 0.380 7.460 0.555 ;
      RECT 7.705 0.380 7.935 1.025 ;
      RECT 8.625 0.380 8.855 2.225 ;
      RECT 9.545 0.380 10.220 0.555 ;
      RECT 10.465 0.380 10.695 1.025 ;
      RECT 11.385 0.380 11.615 1.935 ;
      RECT 13.225 0.380 13.455 1.025 ;
      RECT 16.905 0.380 17.135 1.025 ;
      RECT 3.105 0.450 3.335 0.810 ;
      RECT 15.065 0.450 15.295 0.795 ;
      RECT 1.265 0.555 1.495 0.750 ;
      RECT 1.740 0.555 1.940 1.250 ;
      RECT 6.785 0.555 7.015 0.750 ;
      RECT 7.260 0.555 7.460 1.250 ;
      RECT 9.545 0.555 9.775 0.750 ;
      RECT 10.020 0.555 10.220 1.250 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 2.645 0.795 2.875 1.935 ;
      RECT 5.405 0.795 5.635 1.025 ;
      RECT 6.325 0.795 6.555 1.480 ;
      RECT 8.165 0.795 8.395 1.480 ;
      RECT 9.085 0.795 9.315 1.345 ;
      RECT 10.925 0.795 11.155 1.345 ;
      RECT 12.765 0.795 12.995 1.345 ;
      RECT 14.605 0.795 14.835 1.480 ;
      RECT 15.065 0.795 15.755 1.025 ;
      RECT 16.445 0.795 16.675 1.345 ;
      RECT 3.105 0.810 3.780 0.820 ;
      RECT 3.120 0.820 3.780 1.010 ;
      RECT 4.485 0.975 4.715 1.480 ;
      RECT 17.365 0.975 17.595 1.480 ;
      RECT 3.580 1.010 3.780 1.720 ;
      RECT 5.420 1.025 5.620 2.175 ;
      RECT 1.725 1.250 1.955 1.720 ;
      RECT 6.785 1.250 7.475 1.720 ;
      RECT 10.005 1.250 10.235 1.935 ;
      RECT 7.705 1.485 7.935 1.720 ;
      RECT 9.545 1.485 9.775 1.705 ;
      RECT 2.185 1.550 2.415 2.635 ;
      RECT 3.105 1.550 3.335 1.720 ;
      RECT 4.025 1.550 4.255 1.720 ;
      RECT 5.865 1.550 6.095 2.635 ;
      RECT 10.465 1.550 10.695 1.720 ;
      RECT 12.305 1.550 12.535 2.635 ;
      RECT 13.225 1.550 13.455 1.705 ;
      RECT 14.145 1.550 14.375 2.635 ;
      RECT 15.065 1.550 15.295 1.705 ;
      RECT 0.345 1.610 0.575 2.635 ;
      RECT 1.265 1.610 1.495 1.720 ;
      RECT 15.985 1.610 16.215 2.635 ;
      RECT 16.905 1.610 17.135 1.705 ;
      RECT 17.825 1.610 18.055 2.635 ;
      RECT 9.085 1.705 9.775 1.935 ;
      RECT 10.925 1.705 11.155 1.720 ;
      RECT 11.845 1.705 12.075 1.935 ;
      RECT 12.765 1.705 13.915 1.935 ;
      RECT 15.065 1.705 15.755 1.935 ;
      RECT 16.445 1.705 17.135 1.935 ;
      RECT 1.265 1.720 1.955 1.920 ;
      RECT 3.105 1.720 4.255 1.920 ;
      RECT 6.785 1.720 7.935 1.920 ;
      RECT 10.465 1.720 11.155 1.920 ;
      RECT 1.265 1.920 1.495 2.350 ;
      RECT 1.725 1.920 1.955 1.935 ;
      RECT 6.785 1.920 7.475 1.935 ;
      RECT 7.705 1.920 7.935 2.225 ;
      RECT 10.925 1.920 11.155 1.935 ;
      RECT 2.660 1.935 2.860 2.175 ;
      RECT 9.545 1.935 9.775 2.175 ;
      RECT 11.860 1.935 12.060 2.175 ;
      RECT 16.905 1.935 17.135 2.350 ;
      RECT 2.660 2.175 5.620 2.375 ;
      RECT 9.545 2.175 12.060 2.225 ;
      RECT 9.560 2.225 12.060 2.375 ;
      RECT 0.000 2.635 18.400 2.805 ;
    LAYER met1 ;
      RECT 4.915 0.735 5.205 1.530 ;
      RECT 6.295 0.735 6.585 1.540 ;
      RECT 8.135 0.735 8.425 1.540 ;
      RECT 8.595 0.735 8.885 1.540 ;
      RECT 9.055 0.735 9.805 1.085 ;
      RECT 10.895 0.735 11.185 1.085 ;
      RECT 15.955 0.735 16.705 1.085 ;
      RECT 2.625 0.745 2.895 1.985 ;
      RECT 5.385 0.745 5.655 0.825 ;
      RECT 7.685 0.745 7.955 1.075 ;
      RECT 10.445 0.745 10.715 1.075 ;
      RECT 11.365 0.745 11.635 1.280 ;
      RECT 12.745 0.745 13.015 0.825 ;
      RECT 13.195 0.745 13.485 1.190 ;
      RECT 14.575 0.745 14.865 1.190 ;
      RECT 15.045 0.745 15.775 1.075 ;
      RECT 5.385 0.825 6.065 0.995 ;
      RECT 12.335 0.825 13.015 0.995 ;
      RECT 5.385 0.995 5.655 1.075 ;
      RECT 5.895 0.995 6.065 1.735 ;
      RECT 12.335 0.995 12.505 1.280 ;
      RECT 12.745 0.995 13.015 1.075 ;
      RECT 7.735 1.075 7.905 1.735 ;
      RECT 10.495 1.075 10.665 1.645 ;
      RECT 15.095 1.075 15.265 1.645 ;
      RECT 13.195 1.190 14.865 1.540 ;
      RECT 17.335 1.190 18.085 1.540 ;
      RECT 1.695 1.200 1.985 1.645 ;
      RECT 4.455 1.200 4.745 1.735 ;
      RECT 6.765 1.200 7.505 1.735 ;
      RECT 9.975 1.200 10.265 1.995 ;
      RECT 11.365 1.280 12.505 1.450 ;
      RECT 11.365 1.450 11.635 1.985 ;
      RECT 13.195 1.540 13.945 1.655 ;
      RECT 1.695 1.645 2.445 1.995 ;
      RECT 5.375 1.645 5.665 1.735 ;
      RECT 10.435 1.645 10.725 1.995 ;
      RECT 10.895 1.645 11.185 1.995 ;
      RECT 15.035 1.645 15.785 1.995 ;
      RECT 9.065 1.655 9.795 1.735 ;
      RECT 11.825 1.655 12.095 1.735 ;
      RECT 12.745 1.655 13.945 1.735 ;
      RECT 4.455 1.735 5.665 1.905 ;
      RECT 5.895 1.735 7.505 1.905 ;
      RECT 7.735 1.735 9.795 1.905 ;
      RECT 11.825 1.735 13.945 1.905 ;
      RECT 4.455 1.905 4.745 1.995 ;
      RECT 5.375 1.905 5.665 1.995 ;
      RECT 6.765 1.905 7.505 1.995 ;
      RECT 9.065 1.905 9.795 1.985 ;
      RECT 11.825 1.905 12.095 1.985 ;
      RECT 12.745 1.905 13.945 1.985 ;
    LAYER met2 ;
      RECT 1.755 0.370 11.125 0.540 ;
      RECT 11.875 0.370 16.645 0.540 ;
      RECT 1.755 0.540 1.925 1.280 ;
      RECT 9.115 0.540 9.285 0.735 ;
      RECT 10.955 0.540 11.125 0.735 ;
      RECT 11.875 0.540 12.045 1.280 ;
      RECT 16.475 0.540 16.645 0.735 ;
      RECT 4.915 0.735 5.205 0.825 ;
      RECT 6.295 0.735 6.585 1.280 ;
      RECT 8.135 0.735 8.425 1.280 ;
      RECT 8.595 0.735 8.885 1.280 ;
      RECT 9.055 0.735 9.805 1.085 ;
      RECT 10.895 0.735 11.185 1.085 ;
      RECT 15.955 0.735 16.705 1.085 ;
      RECT 4.915 0.825 5.605 0.995 ;
      RECT 4.915 0.995 5.205 1.085 ;
      RECT 5.435 0.995 5.605 1.280 ;
      RECT 16.475 1.085 16.645 1.280 ;
      RECT 0.775 1.190 1.525 1.280 ;
      RECT 3.535 1.190 4.285 1.280 ;
      RECT 13.195 1.190 14.865 1.540 ;
      RECT 17.335 1.190 18.085 1.280 ;
      RECT 0.775 1.280 1.925 1.450 ;
      RECT 3.535 1.280 5.145 1.450 ;
      RECT 5.435 1.280 6.585 1.450 ;
      RECT 6.815 1.280 8.425 1.450 ;
      RECT 8.595 1.280 12.045 1.450 ;
      RECT 16.475 1.280 18.085 1.450 ;
      RECT 0.775 1.450 1.525 1.540 ;
      RECT 3.535 1.450 4.285 1.540 ;
      RECT 4.975 1.450 5.145 2.190 ;
      RECT 6.295 1.450 6.585 1.540 ;
      RECT 6.815 1.450 6.985 1.735 ;
      RECT 8.135 1.450 8.425 1.540 ;
      RECT 8.595 1.450 8.885 1.540 ;
      RECT 17.335 1.450 18.085 1.540 ;
      RECT 1.695 1.645 2.445 1.995 ;
      RECT 4.455 1.645 4.745 1.995 ;
      RECT 5.375 1.645 5.665 1.735 ;
      RECT 7.215 1.645 7.505 1.735 ;
      RECT 9.975 1.645 10.265 1.735 ;
      RECT 10.435 1.645 10.725 1.995 ;
      RECT 10.895 1.645 11.185 1.995 ;
      RECT 15.035 1.645 15.785 1.995 ;
      RECT 5.375 1.735 6.985 1.905 ;
      RECT 7.215 1.735 10.265 1.905 ;
      RECT 5.375 1.905 5.665 1.995 ;
      RECT 7.215 1.905 7.505 1.995 ;
      RECT 9.975 1.905 10.265 1.995 ;
      RECT 1.755 1.995 1.925 2.190 ;
      RECT 4.515 1.995 4.685 2.190 ;
      RECT 10.495 1.995 10.665 2.190 ;
      RECT 10.955 1.995 11.125 2.190 ;
      RECT 15.095 1.995 15.265 2.190 ;
      RECT 1.755 2.190 4.685 2.360 ;
      RECT 4.975 2.190 10.665 2.360 ;
      RECT 10.955 2.190 15.265 2.360 ;
  END
END rudet_sc__detff_proposed_2

END LIBRARY
