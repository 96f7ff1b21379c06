VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_nand_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_nand_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.000 BY 2.720 ;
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
        RECT 9.055 0.735 9.345 0.825 ;
      LAYER met1 ;
        RECT 8.145 0.745 8.415 0.825 ;
      LAYER met1 ;
        RECT 8.145 0.825 9.345 0.995 ;
      LAYER met1 ;
        RECT 8.145 0.995 8.415 1.075 ;
      LAYER met1 ;
        RECT 9.055 0.995 9.345 1.085 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 22.405 0.745 22.675 0.825 ;
      LAYER met1 ;
        RECT 20.615 0.825 22.675 0.995 ;
      LAYER met1 ;
        RECT 20.615 0.995 20.785 1.655 ;
      LAYER met1 ;
        RECT 22.405 0.995 22.675 1.985 ;
      LAYER met1 ;
        RECT 20.105 1.655 20.835 1.985 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 23.000 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 23.000 2.960 ;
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
      RECT 0.000 -0.085 23.000 0.085 ;
      RECT 0.345 0.085 0.575 0.820 ;
      RECT 2.185 0.085 2.415 0.820 ;
      RECT 4.025 0.085 4.255 0.820 ;
      RECT 5.865 0.085 6.095 0.820 ;
      RECT 13.225 0.085 13.455 0.750 ;
      RECT 15.065 0.085 15.295 0.750 ;
      RECT 17.825 0.085 18.055 0.750 ;
      RECT 20.585 0.085 20.815 0.750 ;
      RECT 10.480 0.355 10.680 0.380 ;
      RECT 11.400 0.355 11.600 0.380 ;
      RECT 12.320 0.355 12.520 0.380 ;
      RECT 14.160 0.355 14.820 0.380 ;
      RECT 16.920 0.355 17.580 0.380 ;
      RECT 19.680 0.355 19.880 0.380 ;
      RECT 22.440 0.355 22.640 0.380 ;
      RECT 10.465 0.380 10.695 1.025 ;
      RECT 11.385 0.380 11.615 2.225 ;
      RECT 12.305 0.380 12.535 1.025 ;
      RECT 14.145 0.380 14.820 0.555 ;
      RECT 15.985 0.380 16.215 0.750 ;
      RECT 16.905 0.380 17.580 0.555 ;
      RECT 18.745 0.380 18.975 0.750 ;
      RECT 19.665 0.380 19.895 2.225 ;
      RECT 21.505 0.380 21.735 0.750 ;
      RECT 22.425 0.380 22.655 2.350 ;
      RECT 1.265 0.450 1.495 0.795 ;
      RECT 3.105 0.450 3.335 0.795 ;
      RECT 4.945 0.450 5.175 0.795 ;
      RECT 6.785 0.450 7.015 1.720 ;
      RECT 7.705 0.450 7.935 0.810 ;
      RECT 8.625 0.450 8.855 0.810 ;
      RECT 9.545 0.450 9.775 1.025 ;
      RECT 14.145 0.555 14.375 0.750 ;
      RECT 14.620 0.555 14.820 1.250 ;
      RECT 16.905 0.555 17.135 0.750 ;
      RECT 17.380 0.555 17.580 0.795 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 1.265 0.795 1.955 1.025 ;
      RECT 2.645 0.795 2.875 1.480 ;
      RECT 3.105 0.795 3.795 1.025 ;
      RECT 4.485 0.795 4.715 1.480 ;
      RECT 4.945 0.795 5.635 1.025 ;
      RECT 6.325 0.795 6.555 1.345 ;
      RECT 7.245 0.795 7.475 0.810 ;
      RECT 8.165 0.795 8.395 1.345 ;
      RECT 10.005 0.795 10.235 1.480 ;
      RECT 10.925 0.795 11.155 1.345 ;
      RECT 12.765 0.795 12.995 1.480 ;
      RECT 13.685 0.795 13.915 1.345 ;
      RECT 15.525 0.795 15.755 1.480 ;
      RECT 16.445 0.795 16.675 1.345 ;
      RECT 17.365 0.795 17.595 1.480 ;
      RECT 18.285 0.795 18.515 1.345 ;
      RECT 19.205 0.795 19.435 1.480 ;
      RECT 7.245 0.810 7.935 0.820 ;
      RECT 8.625 0.810 9.300 0.820 ;
      RECT 7.245 0.820 7.920 1.010 ;
      RECT 8.640 0.820 9.300 1.010 ;
      RECT 11.845 0.975 12.075 1.480 ;
      RECT 21.045 0.975 21.275 1.480 ;
      RECT 21.965 0.975 22.195 1.480 ;
      RECT 7.245 1.010 7.475 1.480 ;
      RECT 9.100 1.010 9.300 2.175 ;
      RECT 4.945 1.025 5.175 1.935 ;
      RECT 14.605 1.250 14.835 1.720 ;
      RECT 12.780 1.480 12.980 1.720 ;
      RECT 17.380 1.480 17.580 1.720 ;
      RECT 10.465 1.485 10.695 2.175 ;
      RECT 12.305 1.485 12.535 1.720 ;
      RECT 15.065 1.485 15.295 2.225 ;
      RECT 15.985 1.485 16.215 2.635 ;
      RECT 16.905 1.485 17.135 1.705 ;
      RECT 17.825 1.485 18.055 1.720 ;
      RECT 18.745 1.485 18.975 2.635 ;
      RECT 0.345 1.550 0.575 2.635 ;
      RECT 1.265 1.550 1.495 1.705 ;
      RECT 2.185 1.550 2.415 2.635 ;
      RECT 3.105 1.550 3.335 1.705 ;
      RECT 4.025 1.550 4.255 2.635 ;
      RECT 5.865 1.550 6.095 2.635 ;
      RECT 7.705 1.550 7.935 1.720 ;
      RECT 8.625 1.550 8.855 1.720 ;
      RECT 9.545 1.550 9.775 1.935 ;
      RECT 13.225 1.610 13.455 2.635 ;
      RECT 14.145 1.610 14.375 1.720 ;
      RECT 20.585 1.610 20.815 1.705 ;
      RECT 21.505 1.610 21.735 2.635 ;
      RECT 1.265 1.705 1.955 1.935 ;
      RECT 3.105 1.705 3.795 1.935 ;
      RECT 6.325 1.705 6.555 1.935 ;
      RECT 8.165 1.705 8.395 1.720 ;
      RECT 13.685 1.705 13.915 1.720 ;
      RECT 16.445 1.705 17.135 1.720 ;
      RECT 18.285 1.705 18.515 1.720 ;
      RECT 20.125 1.705 20.815 1.935 ;
      RECT 6.785 1.720 7.935 1.920 ;
      RECT 8.165 1.720 8.855 1.920 ;
      RECT 12.305 1.720 12.980 1.920 ;
      RECT 13.685 1.720 14.835 1.920 ;
      RECT 16.445 1.720 17.580 1.920 ;
      RECT 17.825 1.720 18.515 1.920 ;
      RECT 6.785 1.920 7.015 1.935 ;
      RECT 8.165 1.920 8.395 1.935 ;
      RECT 12.305 1.920 12.535 2.225 ;
      RECT 13.685 1.920 13.915 1.935 ;
      RECT 14.145 1.920 14.375 2.350 ;
      RECT 14.605 1.920 14.835 1.935 ;
      RECT 16.445 1.920 17.135 1.935 ;
      RECT 17.825 1.920 18.055 2.225 ;
      RECT 18.285 1.920 18.515 1.935 ;
      RECT 6.340 1.935 6.540 2.175 ;
      RECT 16.905 1.935 17.135 2.225 ;
      RECT 20.585 1.935 20.815 2.350 ;
      RECT 6.340 2.175 10.695 2.225 ;
      RECT 6.340 2.225 10.680 2.375 ;
      RECT 0.000 2.635 23.000 2.805 ;
    LAYER met1 ;
      RECT 0.315 0.735 1.065 1.085 ;
      RECT 1.235 0.735 2.905 1.085 ;
      RECT 4.455 0.735 4.745 1.540 ;
      RECT 7.215 0.735 7.505 1.530 ;
      RECT 7.675 0.735 7.965 1.085 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 10.895 0.735 11.185 1.085 ;
      RECT 12.275 0.735 12.565 1.085 ;
      RECT 12.735 0.735 13.485 1.085 ;
      RECT 16.415 0.735 17.165 1.085 ;
      RECT 17.335 0.735 18.085 1.085 ;
      RECT 3.085 0.745 3.815 1.075 ;
      RECT 4.925 0.745 5.655 0.825 ;
      RECT 6.305 0.745 6.575 0.825 ;
      RECT 6.755 0.745 7.045 1.995 ;
      RECT 9.525 0.745 9.795 1.075 ;
      RECT 9.985 0.745 10.255 1.280 ;
      RECT 13.665 0.745 13.935 0.825 ;
      RECT 15.505 0.745 15.775 1.280 ;
      RECT 18.265 0.745 18.535 1.075 ;
      RECT 19.175 0.745 19.465 1.995 ;
      RECT 19.635 0.745 19.925 1.995 ;
      RECT 4.925 0.825 6.575 0.995 ;
      RECT 13.665 0.825 14.345 0.995 ;
      RECT 4.925 0.995 5.655 1.075 ;
      RECT 6.305 0.995 6.575 1.075 ;
      RECT 13.665 0.995 13.935 1.075 ;
      RECT 14.175 0.995 14.345 1.645 ;
      RECT 3.135 1.075 3.305 1.645 ;
      RECT 4.925 1.075 5.195 1.985 ;
      RECT 9.575 1.075 9.745 1.280 ;
      RECT 18.315 1.075 18.485 1.280 ;
      RECT 0.775 1.085 1.065 1.530 ;
      RECT 1.295 1.085 1.465 1.655 ;
      RECT 2.615 1.085 2.905 1.530 ;
      RECT 7.735 1.085 7.905 1.735 ;
      RECT 12.735 1.085 13.425 1.450 ;
      RECT 17.335 1.085 17.625 1.530 ;
      RECT 8.595 1.190 8.885 1.280 ;
      RECT 21.015 1.190 21.765 1.540 ;
      RECT 21.935 1.190 22.225 1.995 ;
      RECT 11.825 1.200 12.095 1.280 ;
      RECT 14.585 1.200 14.855 1.280 ;
      RECT 8.595 1.280 9.745 1.450 ;
      RECT 9.985 1.280 11.125 1.450 ;
      RECT 11.825 1.280 12.505 1.450 ;
      RECT 14.585 1.280 15.775 1.450 ;
      RECT 17.855 1.280 18.485 1.450 ;
      RECT 8.595 1.450 8.885 1.995 ;
      RECT 9.985 1.450 10.255 1.530 ;
      RECT 10.955 1.450 11.125 1.735 ;
      RECT 11.825 1.450 12.095 1.530 ;
      RECT 12.335 1.450 12.505 1.735 ;
      RECT 12.735 1.450 13.025 1.530 ;
      RECT 14.585 1.450 14.855 1.985 ;
      RECT 15.505 1.450 15.775 1.530 ;
      RECT 17.855 1.450 18.025 1.645 ;
      RECT 11.875 1.530 12.045 1.735 ;
      RECT 3.075 1.645 3.825 1.995 ;
      RECT 5.375 1.645 5.665 1.735 ;
      RECT 9.055 1.645 9.805 1.995 ;
      RECT 10.435 1.645 10.725 1.995 ;
      RECT 14.115 1.645 14.405 1.995 ;
      RECT 17.795 1.645 18.085 1.995 ;
      RECT 18.255 1.645 19.005 1.995 ;
      RECT 1.245 1.655 1.975 1.985 ;
      RECT 6.305 1.655 6.575 1.735 ;
      RECT 8.145 1.655 8.415 1.735 ;
      RECT 13.665 1.655 13.935 1.735 ;
      RECT 15.045 1.655 15.315 1.735 ;
      RECT 16.425 1.655 17.155 1.735 ;
      RECT 5.375 1.735 6.575 1.905 ;
      RECT 7.735 1.735 8.415 1.905 ;
      RECT 10.955 1.735 12.045 1.905 ;
      RECT 12.335 1.735 13.935 1.905 ;
      RECT 15.045 1.735 17.155 1.905 ;
      RECT 5.375 1.905 5.665 1.995 ;
      RECT 6.305 1.905 6.575 1.985 ;
      RECT 8.145 1.905 8.415 1.985 ;
      RECT 13.665 1.905 13.935 1.985 ;
      RECT 15.045 1.905 15.315 1.985 ;
      RECT 16.425 1.905 17.155 1.985 ;
    LAYER met2 ;
      RECT 0.835 0.370 4.225 0.540 ;
      RECT 4.515 0.370 16.645 0.540 ;
      RECT 17.395 0.370 21.245 0.540 ;
      RECT 0.835 0.540 1.005 0.735 ;
      RECT 4.055 0.540 4.225 1.735 ;
      RECT 4.515 0.540 4.685 0.735 ;
      RECT 7.735 0.540 7.905 0.735 ;
      RECT 10.495 0.540 10.665 0.735 ;
      RECT 13.255 0.540 13.425 0.735 ;
      RECT 16.475 0.540 16.645 0.735 ;
      RECT 17.395 0.540 17.565 0.735 ;
      RECT 21.075 0.540 21.245 1.190 ;
      RECT 0.315 0.735 1.065 1.085 ;
      RECT 1.235 0.735 2.905 1.085 ;
      RECT 4.455 0.735 4.745 1.540 ;
      RECT 7.215 0.735 7.505 0.825 ;
      RECT 7.675 0.735 7.965 1.085 ;
      RECT 9.055 0.735 9.345 0.825 ;
      RECT 10.435 0.735 10.725 1.085 ;
      RECT 10.895 0.735 11.185 1.085 ;
      RECT 12.275 0.735 12.565 1.085 ;
      RECT 12.735 0.735 13.485 1.085 ;
      RECT 16.415 0.735 17.165 1.085 ;
      RECT 17.335 0.735 18.085 1.085 ;
      RECT 5.895 0.825 7.505 0.995 ;
      RECT 9.055 0.825 10.205 0.995 ;
      RECT 5.895 0.995 6.065 2.190 ;
      RECT 7.215 0.995 7.505 1.085 ;
      RECT 9.055 0.995 9.345 1.085 ;
      RECT 10.035 0.995 10.205 1.280 ;
      RECT 10.955 1.085 11.125 1.280 ;
      RECT 12.335 1.085 12.505 1.280 ;
      RECT 6.755 1.190 7.045 1.280 ;
      RECT 8.595 1.190 8.885 1.280 ;
      RECT 19.175 1.190 19.465 1.280 ;
      RECT 19.635 1.190 19.925 1.995 ;
      RECT 21.015 1.190 21.765 1.540 ;
      RECT 21.935 1.190 22.225 1.995 ;
      RECT 6.755 1.280 8.885 1.450 ;
      RECT 10.035 1.280 11.125 1.450 ;
      RECT 12.335 1.280 19.465 1.450 ;
      RECT 6.755 1.450 7.045 1.995 ;
      RECT 8.595 1.450 8.885 1.995 ;
      RECT 10.035 1.450 10.205 2.190 ;
      RECT 12.335 1.450 12.505 1.735 ;
      RECT 19.175 1.450 19.465 1.995 ;
      RECT 3.075 1.645 3.825 1.995 ;
      RECT 5.375 1.645 5.665 1.735 ;
      RECT 9.055 1.645 9.805 1.995 ;
      RECT 10.435 1.645 10.725 1.735 ;
      RECT 14.115 1.645 14.405 1.995 ;
      RECT 17.795 1.645 18.085 1.995 ;
      RECT 18.255 1.645 19.005 1.995 ;
      RECT 4.055 1.735 5.665 1.905 ;
      RECT 10.435 1.735 12.505 1.905 ;
      RECT 5.375 1.905 5.665 1.995 ;
      RECT 10.435 1.905 10.725 1.995 ;
      RECT 3.135 1.995 3.305 2.190 ;
      RECT 9.575 1.995 9.745 2.190 ;
      RECT 14.175 1.995 14.345 2.190 ;
      RECT 17.855 1.995 18.025 2.190 ;
      RECT 18.315 1.995 18.485 2.190 ;
      RECT 19.695 1.995 19.865 2.190 ;
      RECT 21.995 1.995 22.165 2.190 ;
      RECT 3.135 2.190 9.745 2.360 ;
      RECT 10.035 2.190 18.025 2.360 ;
      RECT 18.315 2.190 22.165 2.360 ;
  END
END rudet_sc__detff_nand_1

END LIBRARY
