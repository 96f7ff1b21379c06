VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_hossain_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_hossain_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.560 BY 2.720 ;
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
        RECT 0.785 0.745 1.055 0.825 ;
      LAYER met1 ;
        RECT 0.785 0.825 1.465 1.200 ;
      LAYER met1 ;
        RECT 0.775 1.200 1.465 1.645 ;
      LAYER met1 ;
        RECT 0.775 1.645 1.525 1.995 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.965 0.745 16.235 0.825 ;
      LAYER met1 ;
        RECT 15.555 0.825 16.235 0.995 ;
      LAYER met1 ;
        RECT 15.965 0.995 16.235 1.985 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 16.560 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 16.560 2.960 ;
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
      RECT 0.000 -0.085 16.560 0.085 ;
      RECT 0.345 0.085 0.575 0.750 ;
      RECT 2.185 0.085 2.415 0.820 ;
      RECT 5.865 0.085 6.095 0.750 ;
      RECT 12.305 0.085 12.535 0.750 ;
      RECT 13.225 0.085 13.455 0.820 ;
      RECT 15.065 0.085 15.295 0.750 ;
      RECT 1.280 0.355 1.940 0.380 ;
      RECT 4.040 0.355 4.240 0.380 ;
      RECT 4.960 0.355 5.620 0.380 ;
      RECT 6.800 0.355 7.000 0.380 ;
      RECT 7.720 0.355 7.920 0.380 ;
      RECT 8.640 0.355 8.840 0.380 ;
      RECT 9.100 0.355 9.760 0.380 ;
      RECT 10.480 0.355 10.680 0.380 ;
      RECT 11.400 0.355 11.600 0.380 ;
      RECT 16.000 0.355 16.200 0.380 ;
      RECT 1.265 0.380 1.940 0.555 ;
      RECT 4.025 0.380 4.255 1.025 ;
      RECT 4.945 0.380 5.620 0.555 ;
      RECT 6.785 0.380 7.015 1.025 ;
      RECT 7.705 0.380 7.935 1.025 ;
      RECT 8.625 0.380 8.855 1.935 ;
      RECT 9.100 0.380 9.775 0.555 ;
      RECT 10.465 0.380 10.695 1.025 ;
      RECT 11.385 0.380 11.615 1.025 ;
      RECT 15.985 0.380 16.215 1.935 ;
      RECT 3.105 0.450 3.335 0.795 ;
      RECT 14.145 0.450 14.375 0.795 ;
      RECT 1.265 0.555 1.495 0.750 ;
      RECT 1.740 0.555 1.940 0.795 ;
      RECT 4.945 0.555 5.175 0.750 ;
      RECT 5.420 0.555 5.620 0.795 ;
      RECT 9.100 0.555 9.300 2.175 ;
      RECT 9.545 0.555 9.775 0.750 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 1.725 0.795 1.955 1.480 ;
      RECT 2.645 0.795 2.875 1.480 ;
      RECT 3.105 0.795 3.795 1.025 ;
      RECT 5.405 0.795 5.635 1.480 ;
      RECT 6.325 0.795 6.555 1.345 ;
      RECT 8.165 0.795 8.395 1.345 ;
      RECT 10.005 0.795 10.235 1.345 ;
      RECT 10.925 0.795 11.155 1.345 ;
      RECT 13.685 0.795 13.915 1.480 ;
      RECT 14.145 0.795 14.835 1.025 ;
      RECT 4.485 0.975 4.715 1.480 ;
      RECT 11.845 0.975 12.075 1.480 ;
      RECT 15.525 0.975 15.755 1.480 ;
      RECT 5.420 1.480 5.620 1.720 ;
      RECT 2.185 1.550 2.415 2.635 ;
      RECT 3.105 1.550 3.335 1.705 ;
      RECT 4.025 1.550 4.255 1.720 ;
      RECT 4.945 1.550 5.175 1.720 ;
      RECT 5.865 1.550 6.095 2.635 ;
      RECT 6.785 1.550 7.015 1.705 ;
      RECT 7.705 1.550 7.935 1.705 ;
      RECT 11.385 1.550 11.615 2.635 ;
      RECT 12.305 1.550 12.535 1.705 ;
      RECT 13.225 1.550 13.455 2.635 ;
      RECT 14.145 1.550 14.375 1.705 ;
      RECT 15.065 1.550 15.295 2.635 ;
      RECT 9.545 1.610 9.775 2.635 ;
      RECT 10.465 1.610 10.695 1.705 ;
      RECT 3.105 1.705 3.795 1.720 ;
      RECT 6.325 1.705 7.475 1.935 ;
      RECT 7.705 1.705 8.395 1.935 ;
      RECT 10.005 1.705 10.695 1.935 ;
      RECT 12.305 1.705 12.995 1.935 ;
      RECT 14.145 1.705 14.835 1.935 ;
      RECT 3.105 1.720 4.255 1.920 ;
      RECT 4.945 1.720 5.620 1.920 ;
      RECT 3.105 1.920 3.795 1.935 ;
      RECT 6.800 1.935 7.000 2.175 ;
      RECT 10.465 1.935 10.695 2.350 ;
      RECT 6.800 2.175 9.300 2.375 ;
      RECT 0.000 2.635 16.560 2.805 ;
    LAYER met1 ;
      RECT 1.695 0.735 2.445 1.085 ;
      RECT 7.215 0.735 7.965 1.085 ;
      RECT 8.135 0.735 8.425 1.085 ;
      RECT 9.055 0.735 9.345 0.825 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 10.895 0.735 11.185 1.085 ;
      RECT 12.275 0.735 13.945 0.825 ;
      RECT 2.625 0.745 2.895 1.200 ;
      RECT 3.085 0.745 3.815 1.075 ;
      RECT 5.385 0.745 5.655 0.825 ;
      RECT 6.305 0.745 6.575 0.825 ;
      RECT 6.765 0.745 7.035 1.075 ;
      RECT 8.595 0.745 8.885 1.995 ;
      RECT 9.985 0.745 10.255 0.825 ;
      RECT 11.365 0.745 11.635 0.825 ;
      RECT 14.125 0.745 14.855 1.075 ;
      RECT 5.385 0.825 6.575 0.995 ;
      RECT 9.055 0.825 10.255 0.995 ;
      RECT 11.365 0.825 13.945 0.995 ;
      RECT 5.385 0.995 5.655 1.530 ;
      RECT 6.305 0.995 6.575 1.075 ;
      RECT 9.055 0.995 9.345 1.085 ;
      RECT 9.985 0.995 10.255 1.075 ;
      RECT 11.365 0.995 11.635 1.075 ;
      RECT 12.275 0.995 13.945 1.085 ;
      RECT 3.135 1.075 3.305 1.655 ;
      RECT 6.815 1.075 6.985 1.645 ;
      RECT 14.175 1.075 14.345 1.645 ;
      RECT 1.695 1.085 1.985 1.530 ;
      RECT 12.335 1.085 12.505 1.655 ;
      RECT 13.655 1.085 13.945 1.530 ;
      RECT 4.455 1.190 4.745 1.540 ;
      RECT 9.515 1.190 9.805 1.280 ;
      RECT 15.035 1.190 15.785 1.540 ;
      RECT 2.615 1.200 2.905 1.645 ;
      RECT 11.815 1.200 12.105 1.645 ;
      RECT 9.515 1.280 11.125 1.450 ;
      RECT 9.515 1.450 9.805 1.995 ;
      RECT 10.955 1.450 11.125 1.645 ;
      RECT 2.155 1.645 2.905 1.995 ;
      RECT 5.835 1.645 7.035 1.655 ;
      RECT 7.675 1.645 8.425 1.995 ;
      RECT 9.975 1.645 10.725 1.995 ;
      RECT 10.895 1.645 12.105 1.995 ;
      RECT 14.115 1.645 14.865 1.995 ;
      RECT 3.085 1.655 3.815 1.985 ;
      RECT 5.835 1.655 7.495 1.985 ;
      RECT 12.285 1.655 13.015 1.985 ;
      RECT 5.835 1.985 7.035 1.995 ;
    LAYER met2 ;
      RECT 1.755 0.370 11.125 0.540 ;
      RECT 11.415 0.370 15.265 0.540 ;
      RECT 1.755 0.540 1.925 0.735 ;
      RECT 3.595 0.540 3.765 1.280 ;
      RECT 10.035 0.540 10.205 1.645 ;
      RECT 10.955 0.540 11.125 0.735 ;
      RECT 11.415 0.540 11.585 1.280 ;
      RECT 15.095 0.540 15.265 1.190 ;
      RECT 1.695 0.735 2.445 1.085 ;
      RECT 4.915 0.735 5.205 1.280 ;
      RECT 7.215 0.735 7.965 0.825 ;
      RECT 8.135 0.735 8.425 0.825 ;
      RECT 9.055 0.735 9.345 0.825 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 10.895 0.735 11.185 1.085 ;
      RECT 12.275 0.735 13.945 1.085 ;
      RECT 5.895 0.825 7.965 0.995 ;
      RECT 8.135 0.825 9.345 0.995 ;
      RECT 5.895 0.995 6.065 1.280 ;
      RECT 7.215 0.995 7.965 1.085 ;
      RECT 8.135 0.995 8.425 1.085 ;
      RECT 9.055 0.995 9.345 1.085 ;
      RECT 8.195 1.085 8.365 1.280 ;
      RECT 10.495 1.085 10.665 1.280 ;
      RECT 4.455 1.190 4.745 1.280 ;
      RECT 8.595 1.190 8.885 1.280 ;
      RECT 9.515 1.190 9.805 1.280 ;
      RECT 15.035 1.190 15.785 1.540 ;
      RECT 3.595 1.280 4.745 1.450 ;
      RECT 4.915 1.280 6.065 1.450 ;
      RECT 7.275 1.280 8.365 1.450 ;
      RECT 8.595 1.280 9.805 1.450 ;
      RECT 10.495 1.280 11.585 1.450 ;
      RECT 4.455 1.450 4.745 1.540 ;
      RECT 4.915 1.450 5.205 1.540 ;
      RECT 7.275 1.450 7.445 2.190 ;
      RECT 8.595 1.450 8.885 1.995 ;
      RECT 9.515 1.450 9.805 1.995 ;
      RECT 0.775 1.645 1.525 1.995 ;
      RECT 2.155 1.645 2.905 1.735 ;
      RECT 5.835 1.645 6.585 1.735 ;
      RECT 7.675 1.645 8.425 1.995 ;
      RECT 9.975 1.645 10.725 1.995 ;
      RECT 10.895 1.645 12.105 1.995 ;
      RECT 14.115 1.645 14.865 1.995 ;
      RECT 2.155 1.735 6.585 1.905 ;
      RECT 2.155 1.905 2.905 1.995 ;
      RECT 5.835 1.905 6.585 1.995 ;
      RECT 1.295 1.995 1.465 2.190 ;
      RECT 7.735 1.995 7.905 2.190 ;
      RECT 14.175 1.995 14.345 2.190 ;
      RECT 1.295 2.190 7.445 2.360 ;
      RECT 7.735 2.190 14.345 2.360 ;
  END
END rudet_sc__detff_hossain_1

END LIBRARY
