VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_monitor_2
  CLASS CORE ;
  FOREIGN rudet_sc__detff_monitor_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.005 0.735 4.275 0.815 ;
      LAYER met1 ;
        RECT 3.595 0.815 4.685 0.985 ;
      LAYER met1 ;
        RECT 3.595 0.985 3.765 1.635 ;
      LAYER met1 ;
        RECT 4.005 0.985 4.275 1.065 ;
      LAYER met1 ;
        RECT 3.535 1.635 4.285 1.985 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.375 0.725 6.575 0.815 ;
      LAYER met1 ;
        RECT 5.375 0.815 6.985 0.985 ;
      LAYER met1 ;
        RECT 5.375 0.985 6.575 1.075 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 18.725 0.735 18.995 0.815 ;
      LAYER met1 ;
        RECT 21.945 0.735 22.215 0.815 ;
      LAYER met1 ;
        RECT 23.325 0.735 23.595 0.815 ;
      LAYER met1 ;
        RECT 18.725 0.815 19.405 0.985 ;
      LAYER met1 ;
        RECT 21.945 0.815 24.005 0.985 ;
      LAYER met1 ;
        RECT 18.725 0.985 18.995 1.065 ;
      LAYER met1 ;
        RECT 19.235 0.985 19.405 1.270 ;
      LAYER met1 ;
        RECT 21.945 0.985 22.215 1.725 ;
      LAYER met1 ;
        RECT 23.325 0.985 23.595 1.520 ;
      LAYER met1 ;
        RECT 19.235 1.270 20.785 1.440 ;
      LAYER met1 ;
        RECT 20.615 1.440 20.785 1.725 ;
      LAYER met1 ;
        RECT 20.615 1.725 22.215 1.895 ;
      LAYER met1 ;
        RECT 21.945 1.895 22.215 1.975 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 25.625 0.735 26.355 1.065 ;
      LAYER met1 ;
        RECT 25.675 1.065 25.845 1.645 ;
      LAYER met1 ;
        RECT 25.625 1.645 26.355 1.975 ;
    END
  END ERR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 27.140 0.240 ;
      LAYER met1 ;
        RECT 0.000 5.200 27.140 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 27.140 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 27.140 0.085 ;
      RECT 0.345 0.085 0.575 0.750 ;
      RECT 2.185 0.085 2.415 0.750 ;
      RECT 5.865 0.085 6.095 0.750 ;
      RECT 10.465 0.085 10.695 0.820 ;
      RECT 13.915 0.085 14.145 0.755 ;
      RECT 14.605 0.085 14.835 0.750 ;
      RECT 16.445 0.085 16.675 0.750 ;
      RECT 20.125 0.085 20.355 0.820 ;
      RECT 21.045 0.085 21.275 0.750 ;
      RECT 22.885 0.085 23.115 0.750 ;
      RECT 24.725 0.085 24.955 0.820 ;
      RECT 1.280 0.345 1.480 0.380 ;
      RECT 4.040 0.345 4.240 0.380 ;
      RECT 4.960 0.345 5.620 0.380 ;
      RECT 6.800 0.345 7.460 0.380 ;
      RECT 7.720 0.345 7.920 0.380 ;
      RECT 8.640 0.345 8.840 0.380 ;
      RECT 9.560 0.345 10.220 0.380 ;
      RECT 12.320 0.345 12.520 0.380 ;
      RECT 13.240 0.345 13.440 0.380 ;
      RECT 15.540 0.345 15.740 0.380 ;
      RECT 21.980 0.345 22.180 0.380 ;
      RECT 1.265 0.380 1.495 1.925 ;
      RECT 4.025 0.380 4.255 1.015 ;
      RECT 4.945 0.380 5.620 0.545 ;
      RECT 6.785 0.380 7.460 0.545 ;
      RECT 7.705 0.380 7.935 1.015 ;
      RECT 8.625 0.380 8.855 2.225 ;
      RECT 9.545 0.380 10.220 0.545 ;
      RECT 12.305 0.380 12.535 1.015 ;
      RECT 13.225 0.380 13.455 1.920 ;
      RECT 15.525 0.380 15.755 1.015 ;
      RECT 21.965 0.380 22.195 2.350 ;
      RECT 3.105 0.450 3.335 0.800 ;
      RECT 11.385 0.450 11.615 0.800 ;
      RECT 17.365 0.450 17.595 0.820 ;
      RECT 18.285 0.450 18.515 1.015 ;
      RECT 19.205 0.450 19.435 0.820 ;
      RECT 23.805 0.450 24.035 0.800 ;
      RECT 25.645 0.450 25.875 0.785 ;
      RECT 4.945 0.545 5.175 0.750 ;
      RECT 5.420 0.545 5.620 1.710 ;
      RECT 6.785 0.545 7.015 0.750 ;
      RECT 7.260 0.545 7.460 0.785 ;
      RECT 9.545 0.545 9.775 0.750 ;
      RECT 10.020 0.545 10.220 1.695 ;
      RECT 0.805 0.785 1.035 1.470 ;
      RECT 1.725 0.785 1.955 1.470 ;
      RECT 2.645 0.785 2.875 1.345 ;
      RECT 6.325 0.785 6.555 1.345 ;
      RECT 7.245 0.785 7.475 1.015 ;
      RECT 8.165 0.785 8.395 1.470 ;
      RECT 9.085 0.785 9.315 1.345 ;
      RECT 10.925 0.785 11.155 1.925 ;
      RECT 12.765 0.785 12.995 1.345 ;
      RECT 15.065 0.785 15.295 1.470 ;
      RECT 15.985 0.785 16.215 1.345 ;
      RECT 16.905 0.785 17.135 1.470 ;
      RECT 18.745 0.785 18.975 1.345 ;
      RECT 19.665 0.785 19.895 1.345 ;
      RECT 21.505 0.785 21.735 1.470 ;
      RECT 23.345 0.785 23.575 1.470 ;
      RECT 25.185 0.785 25.415 1.470 ;
      RECT 25.645 0.785 26.335 1.015 ;
      RECT 3.105 0.800 3.780 0.820 ;
      RECT 11.385 0.800 12.060 0.820 ;
      RECT 23.805 0.800 24.480 0.820 ;
      RECT 3.120 0.820 3.780 1.000 ;
      RECT 11.400 0.820 12.060 1.000 ;
      RECT 23.820 0.820 24.480 1.000 ;
      RECT 4.485 0.975 4.715 1.470 ;
      RECT 17.825 0.975 18.055 1.470 ;
      RECT 22.425 0.975 22.655 1.470 ;
      RECT 3.580 1.000 3.780 1.710 ;
      RECT 11.860 1.000 12.060 1.710 ;
      RECT 24.280 1.000 24.480 1.695 ;
      RECT 6.785 1.240 7.015 2.350 ;
      RECT 9.545 1.240 9.775 1.695 ;
      RECT 17.365 1.240 17.595 1.925 ;
      RECT 7.705 1.485 7.935 1.695 ;
      RECT 0.345 1.550 0.575 2.635 ;
      RECT 2.185 1.550 2.415 2.635 ;
      RECT 3.105 1.550 3.335 1.710 ;
      RECT 4.025 1.550 4.255 1.710 ;
      RECT 4.945 1.550 5.175 1.710 ;
      RECT 10.465 1.550 10.695 2.635 ;
      RECT 11.385 1.550 11.615 1.710 ;
      RECT 12.305 1.550 12.535 1.710 ;
      RECT 14.605 1.550 14.835 2.635 ;
      RECT 15.525 1.550 15.755 1.695 ;
      RECT 16.445 1.550 16.675 1.920 ;
      RECT 18.285 1.550 18.515 1.695 ;
      RECT 19.205 1.550 19.435 2.635 ;
      RECT 20.125 1.550 20.355 1.695 ;
      RECT 23.805 1.550 24.035 1.695 ;
      RECT 24.725 1.550 24.955 2.635 ;
      RECT 25.645 1.550 25.875 1.695 ;
      RECT 13.915 1.565 14.145 2.635 ;
      RECT 5.865 1.610 6.095 2.635 ;
      RECT 21.045 1.610 21.275 2.635 ;
      RECT 22.885 1.610 23.115 2.635 ;
      RECT 2.645 1.695 2.875 1.925 ;
      RECT 7.245 1.695 7.935 1.925 ;
      RECT 9.085 1.695 9.775 1.925 ;
      RECT 10.005 1.695 10.235 1.925 ;
      RECT 12.765 1.695 12.995 1.925 ;
      RECT 15.525 1.695 16.215 1.925 ;
      RECT 18.285 1.695 18.975 1.925 ;
      RECT 19.665 1.695 20.355 1.925 ;
      RECT 23.805 1.695 24.495 1.925 ;
      RECT 25.645 1.695 26.335 1.925 ;
      RECT 3.105 1.710 4.255 1.910 ;
      RECT 4.945 1.710 5.620 1.910 ;
      RECT 11.385 1.710 12.535 1.910 ;
      RECT 3.105 1.910 3.335 1.920 ;
      RECT 4.025 1.910 4.255 1.920 ;
      RECT 4.945 1.910 5.175 1.920 ;
      RECT 11.385 1.910 11.615 1.920 ;
      RECT 12.305 1.910 12.535 1.920 ;
      RECT 4.960 1.920 5.160 2.165 ;
      RECT 16.460 1.920 16.660 2.165 ;
      RECT 2.660 1.925 2.860 2.165 ;
      RECT 7.705 1.925 7.935 2.225 ;
      RECT 9.545 1.925 9.775 2.225 ;
      RECT 10.940 1.925 11.140 2.165 ;
      RECT 12.780 1.925 12.980 2.165 ;
      RECT 18.300 1.925 18.500 2.165 ;
      RECT 2.660 2.165 5.160 2.365 ;
      RECT 10.940 2.165 12.980 2.365 ;
      RECT 16.460 2.165 18.500 2.365 ;
      RECT 0.000 2.635 27.140 2.805 ;
      RECT 0.345 2.805 0.575 3.890 ;
      RECT 2.185 2.805 2.415 3.890 ;
      RECT 4.025 2.805 4.255 3.890 ;
      RECT 5.865 2.805 6.095 3.890 ;
      RECT 7.705 2.805 7.935 3.890 ;
      RECT 12.305 2.805 12.535 3.890 ;
      RECT 13.915 2.805 14.145 3.870 ;
      RECT 14.605 2.805 14.835 3.890 ;
      RECT 16.445 2.805 16.675 3.830 ;
      RECT 18.285 2.805 18.515 3.890 ;
      RECT 22.885 2.805 23.115 3.890 ;
      RECT 24.725 2.805 24.955 3.890 ;
      RECT 26.565 2.805 26.795 3.890 ;
      RECT 9.100 3.075 11.140 3.275 ;
      RECT 17.365 3.090 17.595 3.515 ;
      RECT 20.125 3.215 20.355 4.200 ;
      RECT 21.045 3.215 21.275 5.060 ;
      RECT 9.100 3.275 9.300 3.530 ;
      RECT 10.940 3.275 11.140 3.530 ;
      RECT 1.265 3.515 1.955 3.745 ;
      RECT 3.105 3.515 3.795 3.745 ;
      RECT 4.945 3.515 5.635 3.745 ;
      RECT 6.785 3.515 7.475 3.745 ;
      RECT 9.545 3.515 9.775 4.200 ;
      RECT 10.465 3.515 10.695 4.990 ;
      RECT 11.845 3.515 12.075 3.530 ;
      RECT 13.225 3.515 13.455 4.990 ;
      RECT 15.525 3.515 16.215 3.745 ;
      RECT 16.905 3.515 18.055 3.745 ;
      RECT 23.805 3.515 24.495 3.745 ;
      RECT 25.645 3.515 26.335 3.745 ;
      RECT 8.625 3.520 8.855 3.530 ;
      RECT 11.385 3.520 11.615 3.530 ;
      RECT 19.205 3.520 19.435 3.530 ;
      RECT 21.965 3.520 22.195 4.200 ;
      RECT 8.625 3.530 9.300 3.730 ;
      RECT 10.940 3.530 12.075 3.730 ;
      RECT 19.205 3.530 19.880 3.730 ;
      RECT 8.625 3.730 8.855 3.890 ;
      RECT 9.100 3.730 9.300 4.440 ;
      RECT 11.385 3.730 11.615 3.890 ;
      RECT 11.845 3.730 12.075 3.745 ;
      RECT 19.205 3.730 19.435 3.890 ;
      RECT 19.680 3.730 19.880 3.970 ;
      RECT 1.265 3.745 1.495 3.890 ;
      RECT 3.105 3.745 3.335 3.890 ;
      RECT 4.945 3.745 5.175 3.890 ;
      RECT 6.785 3.745 7.015 3.890 ;
      RECT 7.245 3.745 7.475 4.425 ;
      RECT 15.525 3.745 15.755 3.890 ;
      RECT 15.985 3.745 16.215 4.425 ;
      RECT 17.365 3.745 17.595 3.830 ;
      RECT 17.825 3.745 18.055 4.200 ;
      RECT 23.805 3.745 24.035 3.890 ;
      RECT 25.645 3.745 25.875 3.890 ;
      RECT 0.805 3.970 1.035 4.655 ;
      RECT 2.645 3.970 2.875 4.655 ;
      RECT 4.485 3.970 4.715 4.655 ;
      RECT 6.325 3.970 6.555 4.655 ;
      RECT 8.165 3.970 8.395 4.655 ;
      RECT 10.005 3.970 10.235 4.655 ;
      RECT 10.925 3.970 11.155 4.655 ;
      RECT 12.765 3.970 12.995 4.465 ;
      RECT 15.065 3.970 15.295 4.655 ;
      RECT 18.745 3.970 18.975 4.465 ;
      RECT 19.665 3.970 19.895 4.200 ;
      RECT 20.585 3.970 20.815 4.655 ;
      RECT 21.505 3.970 21.735 4.655 ;
      RECT 22.425 3.970 22.655 4.200 ;
      RECT 23.345 3.970 23.575 4.465 ;
      RECT 25.185 3.970 25.415 4.655 ;
      RECT 16.905 4.095 17.135 4.655 ;
      RECT 26.105 4.095 26.335 4.655 ;
      RECT 17.840 4.200 18.040 4.895 ;
      RECT 19.680 4.200 19.880 4.440 ;
      RECT 22.440 4.200 22.640 4.895 ;
      RECT 1.265 4.425 1.955 4.655 ;
      RECT 3.105 4.425 3.795 4.655 ;
      RECT 4.945 4.425 5.635 4.655 ;
      RECT 6.785 4.425 7.475 4.655 ;
      RECT 11.385 4.425 12.075 4.655 ;
      RECT 15.525 4.425 16.215 4.655 ;
      RECT 23.805 4.425 24.495 4.655 ;
      RECT 26.565 4.425 26.795 4.990 ;
      RECT 8.640 4.440 9.760 4.620 ;
      RECT 19.220 4.440 20.340 4.620 ;
      RECT 0.345 4.620 0.575 5.355 ;
      RECT 2.185 4.620 2.415 5.355 ;
      RECT 4.025 4.620 4.255 5.355 ;
      RECT 5.865 4.620 6.095 5.355 ;
      RECT 7.705 4.620 7.935 5.355 ;
      RECT 8.625 4.620 9.775 4.640 ;
      RECT 12.305 4.620 12.535 5.355 ;
      RECT 14.605 4.620 14.835 5.355 ;
      RECT 18.285 4.620 18.515 5.355 ;
      RECT 19.205 4.620 20.355 4.640 ;
      RECT 22.885 4.620 23.115 5.355 ;
      RECT 24.725 4.620 24.955 5.355 ;
      RECT 25.645 4.620 25.875 4.990 ;
      RECT 8.625 4.640 8.855 4.990 ;
      RECT 9.545 4.640 9.775 4.990 ;
      RECT 19.205 4.640 19.435 4.990 ;
      RECT 20.125 4.640 20.355 4.990 ;
      RECT 1.265 4.655 1.495 4.990 ;
      RECT 3.105 4.655 3.335 4.990 ;
      RECT 4.945 4.655 5.175 4.990 ;
      RECT 6.785 4.655 7.015 4.990 ;
      RECT 11.385 4.655 11.615 4.990 ;
      RECT 15.525 4.655 15.755 4.990 ;
      RECT 23.805 4.655 24.035 4.990 ;
      RECT 13.915 4.680 14.145 5.355 ;
      RECT 16.445 4.690 16.675 5.355 ;
      RECT 17.365 4.690 17.595 4.895 ;
      RECT 21.965 4.690 22.195 4.895 ;
      RECT 17.365 4.895 18.040 5.060 ;
      RECT 21.965 4.895 22.640 5.060 ;
      RECT 17.380 5.060 18.040 5.095 ;
      RECT 21.060 5.060 21.260 5.095 ;
      RECT 21.980 5.060 22.640 5.095 ;
      RECT 0.000 5.355 27.140 5.525 ;
    LAYER met1 ;
      RECT 1.235 0.725 1.525 1.520 ;
      RECT 2.615 0.725 3.365 1.075 ;
      RECT 7.675 0.725 7.965 1.075 ;
      RECT 8.595 0.725 8.885 1.520 ;
      RECT 9.055 0.725 9.345 1.075 ;
      RECT 11.355 0.725 11.645 1.075 ;
      RECT 12.735 0.725 13.025 1.075 ;
      RECT 14.575 0.725 15.325 0.815 ;
      RECT 15.955 0.725 16.705 1.075 ;
      RECT 19.645 0.725 20.845 1.075 ;
      RECT 25.155 0.725 25.445 1.530 ;
      RECT 0.775 0.735 1.065 1.180 ;
      RECT 1.695 0.735 1.985 1.270 ;
      RECT 7.225 0.735 7.495 1.065 ;
      RECT 8.145 0.735 8.415 1.270 ;
      RECT 10.905 0.735 11.175 1.270 ;
      RECT 12.275 0.735 12.565 0.815 ;
      RECT 13.205 0.735 13.475 0.815 ;
      RECT 15.505 0.735 15.775 1.065 ;
      RECT 16.885 0.735 17.155 1.190 ;
      RECT 18.265 0.735 18.535 0.815 ;
      RECT 21.475 0.735 21.765 1.180 ;
      RECT 11.875 0.815 12.565 1.180 ;
      RECT 13.205 0.815 15.325 0.985 ;
      RECT 17.395 0.815 18.535 0.985 ;
      RECT 13.205 0.985 13.475 1.520 ;
      RECT 14.575 0.985 15.325 1.075 ;
      RECT 17.395 0.985 17.565 1.180 ;
      RECT 18.265 0.985 18.535 1.065 ;
      RECT 7.275 1.065 7.445 1.270 ;
      RECT 15.555 1.065 15.725 1.635 ;
      RECT 11.415 1.075 11.585 1.635 ;
      RECT 15.035 1.075 15.325 1.520 ;
      RECT 0.315 1.180 1.065 1.530 ;
      RECT 4.455 1.180 4.745 1.270 ;
      RECT 11.815 1.180 12.565 1.530 ;
      RECT 17.335 1.180 17.625 1.985 ;
      RECT 17.795 1.180 18.085 1.985 ;
      RECT 21.015 1.180 21.765 1.530 ;
      RECT 22.395 1.180 23.145 1.530 ;
      RECT 6.765 1.190 7.035 1.270 ;
      RECT 9.515 1.190 9.805 1.270 ;
      RECT 16.875 1.190 17.165 1.635 ;
      RECT 1.695 1.270 2.385 1.440 ;
      RECT 4.455 1.270 8.415 1.440 ;
      RECT 9.515 1.270 11.175 1.440 ;
      RECT 1.695 1.440 1.985 1.985 ;
      RECT 2.215 1.440 2.385 1.725 ;
      RECT 4.455 1.440 4.745 1.985 ;
      RECT 6.765 1.440 7.035 1.975 ;
      RECT 8.145 1.440 8.415 1.520 ;
      RECT 9.515 1.440 9.805 1.635 ;
      RECT 10.905 1.440 11.175 1.975 ;
      RECT 1.245 1.520 1.515 1.975 ;
      RECT 8.605 1.520 8.875 1.975 ;
      RECT 7.215 1.635 7.955 1.985 ;
      RECT 9.055 1.635 9.805 1.985 ;
      RECT 9.975 1.635 10.265 1.985 ;
      RECT 11.355 1.635 11.645 1.985 ;
      RECT 14.115 1.635 14.865 1.725 ;
      RECT 15.495 1.635 16.245 1.985 ;
      RECT 16.415 1.635 17.165 1.985 ;
      RECT 23.775 1.635 24.525 1.985 ;
      RECT 2.625 1.645 2.895 1.725 ;
      RECT 12.745 1.645 13.015 1.725 ;
      RECT 18.265 1.645 18.995 1.725 ;
      RECT 19.645 1.645 20.375 1.725 ;
      RECT 2.215 1.725 2.895 1.895 ;
      RECT 12.745 1.725 14.865 1.895 ;
      RECT 18.265 1.725 20.375 1.895 ;
      RECT 2.625 1.895 2.895 1.975 ;
      RECT 12.745 1.895 13.015 1.975 ;
      RECT 14.115 1.895 14.865 1.985 ;
      RECT 18.265 1.895 18.995 1.975 ;
      RECT 19.645 1.895 20.375 1.975 ;
      RECT 10.895 3.455 11.645 3.805 ;
      RECT 16.875 3.455 18.075 3.805 ;
      RECT 19.175 3.455 19.465 3.545 ;
      RECT 20.095 3.455 20.385 3.545 ;
      RECT 24.695 3.455 25.445 3.805 ;
      RECT 26.085 3.455 26.825 3.465 ;
      RECT 1.245 3.465 1.975 3.795 ;
      RECT 3.085 3.465 3.815 3.795 ;
      RECT 4.925 3.465 5.655 3.795 ;
      RECT 6.765 3.465 7.495 3.795 ;
      RECT 9.515 3.465 9.805 3.910 ;
      RECT 10.445 3.465 10.715 3.920 ;
      RECT 11.825 3.465 12.095 3.545 ;
      RECT 13.205 3.465 13.475 4.455 ;
      RECT 15.505 3.465 16.235 3.795 ;
      RECT 23.785 3.465 24.515 3.795 ;
      RECT 25.625 3.465 26.825 3.795 ;
      RECT 11.825 3.545 12.965 3.715 ;
      RECT 19.175 3.545 20.385 3.715 ;
      RECT 20.615 3.545 23.085 3.715 ;
      RECT 11.825 3.715 12.095 3.795 ;
      RECT 12.795 3.715 12.965 3.920 ;
      RECT 19.175 3.715 19.465 4.260 ;
      RECT 20.095 3.715 20.385 4.250 ;
      RECT 20.615 3.715 20.785 3.920 ;
      RECT 22.915 3.715 23.085 3.910 ;
      RECT 1.295 3.795 1.465 4.365 ;
      RECT 3.135 3.795 3.305 4.365 ;
      RECT 4.975 3.795 5.145 4.365 ;
      RECT 6.815 3.795 7.495 4.000 ;
      RECT 15.555 3.795 16.235 4.000 ;
      RECT 23.835 3.795 24.005 4.375 ;
      RECT 26.085 3.795 26.825 3.805 ;
      RECT 10.895 3.805 11.585 4.170 ;
      RECT 17.805 3.805 18.075 4.000 ;
      RECT 25.155 3.805 25.445 4.250 ;
      RECT 26.595 3.805 26.765 4.375 ;
      RECT 0.315 3.910 1.065 4.260 ;
      RECT 3.995 3.910 4.745 4.260 ;
      RECT 9.055 3.910 9.805 4.260 ;
      RECT 19.635 3.910 19.925 4.260 ;
      RECT 21.935 3.910 22.225 4.260 ;
      RECT 22.395 3.910 22.685 4.260 ;
      RECT 22.855 3.910 23.605 4.260 ;
      RECT 2.615 3.920 2.905 4.365 ;
      RECT 6.295 3.920 6.585 4.365 ;
      RECT 8.145 3.920 8.415 4.000 ;
      RECT 9.975 3.920 10.265 4.715 ;
      RECT 10.435 3.920 10.725 4.715 ;
      RECT 12.745 3.920 13.015 4.250 ;
      RECT 15.035 3.920 15.325 4.365 ;
      RECT 18.725 3.920 18.995 4.000 ;
      RECT 20.565 3.920 20.835 4.455 ;
      RECT 21.015 3.920 21.305 4.715 ;
      RECT 21.485 3.920 21.755 4.455 ;
      RECT 6.815 4.000 8.415 4.170 ;
      RECT 15.555 4.000 17.565 4.170 ;
      RECT 17.805 4.000 18.995 4.170 ;
      RECT 6.815 4.170 7.495 4.375 ;
      RECT 8.145 4.170 8.415 4.705 ;
      RECT 10.895 4.170 11.185 4.250 ;
      RECT 15.555 4.170 16.235 4.375 ;
      RECT 17.395 4.170 17.565 4.455 ;
      RECT 17.805 4.170 18.075 4.250 ;
      RECT 18.725 4.170 18.995 4.250 ;
      RECT 10.905 4.250 11.175 4.705 ;
      RECT 25.165 4.250 25.435 4.705 ;
      RECT 0.775 4.260 1.065 4.705 ;
      RECT 4.455 4.260 4.745 4.705 ;
      RECT 1.235 4.365 2.905 4.715 ;
      RECT 3.075 4.365 3.825 4.715 ;
      RECT 4.915 4.365 6.585 4.715 ;
      RECT 11.365 4.365 12.565 4.455 ;
      RECT 14.575 4.365 15.325 4.715 ;
      RECT 16.415 4.365 17.165 4.715 ;
      RECT 25.615 4.365 26.365 4.715 ;
      RECT 6.765 4.375 7.495 4.705 ;
      RECT 15.505 4.375 16.235 4.705 ;
      RECT 23.785 4.375 24.515 4.455 ;
      RECT 26.545 4.375 26.815 4.705 ;
      RECT 11.365 4.455 13.475 4.625 ;
      RECT 17.395 4.455 20.835 4.625 ;
      RECT 21.485 4.455 24.515 4.625 ;
      RECT 11.365 4.625 12.565 4.715 ;
      RECT 13.205 4.625 13.475 4.705 ;
      RECT 20.565 4.625 20.835 4.705 ;
      RECT 21.485 4.625 21.755 4.705 ;
      RECT 23.785 4.625 24.515 4.705 ;
    LAYER met2 ;
      RECT 1.295 0.360 5.145 0.530 ;
      RECT 5.895 0.360 8.365 0.530 ;
      RECT 8.655 0.360 18.485 0.530 ;
      RECT 20.615 0.360 24.465 0.530 ;
      RECT 25.215 0.360 26.765 0.530 ;
      RECT 1.295 0.530 1.465 0.725 ;
      RECT 2.675 0.530 2.845 0.725 ;
      RECT 4.975 0.530 5.145 1.270 ;
      RECT 5.895 0.530 6.065 0.725 ;
      RECT 8.195 0.530 8.365 1.270 ;
      RECT 8.655 0.530 8.825 0.725 ;
      RECT 18.315 0.530 18.485 1.270 ;
      RECT 20.615 0.530 20.785 0.725 ;
      RECT 24.295 0.530 24.465 0.815 ;
      RECT 25.215 0.530 25.385 0.725 ;
      RECT 26.595 0.530 26.765 3.455 ;
      RECT 1.235 0.725 1.525 1.075 ;
      RECT 2.615 0.725 3.365 1.075 ;
      RECT 5.375 0.725 6.125 1.075 ;
      RECT 7.675 0.725 7.965 1.075 ;
      RECT 8.595 0.725 8.885 1.075 ;
      RECT 9.055 0.725 9.345 0.815 ;
      RECT 11.355 0.725 11.645 0.815 ;
      RECT 12.735 0.725 13.025 0.815 ;
      RECT 14.575 0.725 15.325 0.815 ;
      RECT 15.955 0.725 16.705 0.815 ;
      RECT 20.095 0.725 20.845 1.075 ;
      RECT 25.155 0.725 25.445 1.530 ;
      RECT 9.055 0.815 13.025 0.985 ;
      RECT 14.575 0.815 16.705 0.985 ;
      RECT 24.295 0.815 24.925 0.985 ;
      RECT 9.055 0.985 9.345 1.075 ;
      RECT 11.355 0.985 11.645 1.075 ;
      RECT 12.735 0.985 13.025 1.075 ;
      RECT 14.575 0.985 15.325 1.075 ;
      RECT 15.955 0.985 16.705 1.075 ;
      RECT 24.755 0.985 24.925 2.180 ;
      RECT 7.735 1.075 7.905 1.725 ;
      RECT 9.115 1.075 9.285 1.270 ;
      RECT 0.315 1.180 1.065 1.270 ;
      RECT 1.695 1.180 1.985 1.270 ;
      RECT 4.455 1.180 4.745 1.270 ;
      RECT 11.815 1.180 12.565 1.270 ;
      RECT 17.335 1.180 17.625 1.985 ;
      RECT 17.795 1.180 18.085 1.985 ;
      RECT 21.015 1.180 21.765 1.270 ;
      RECT 22.395 1.180 23.145 1.530 ;
      RECT 0.315 1.270 1.985 1.440 ;
      RECT 2.215 1.270 4.745 1.440 ;
      RECT 4.975 1.270 5.605 1.440 ;
      RECT 8.195 1.270 9.285 1.440 ;
      RECT 10.955 1.270 12.565 1.440 ;
      RECT 18.315 1.270 21.765 1.440 ;
      RECT 0.315 1.440 1.065 1.530 ;
      RECT 1.695 1.440 1.985 1.985 ;
      RECT 2.215 1.440 2.385 2.180 ;
      RECT 4.455 1.440 4.745 1.985 ;
      RECT 5.435 1.440 5.605 1.725 ;
      RECT 10.955 1.440 11.125 1.725 ;
      RECT 11.815 1.440 12.565 1.530 ;
      RECT 21.015 1.440 21.765 1.530 ;
      RECT 12.335 1.530 12.505 1.725 ;
      RECT 21.535 1.530 21.705 2.180 ;
      RECT 22.455 1.530 22.625 2.180 ;
      RECT 3.535 1.635 4.285 1.985 ;
      RECT 7.215 1.635 7.505 1.725 ;
      RECT 9.055 1.635 9.805 1.725 ;
      RECT 9.975 1.635 10.265 1.985 ;
      RECT 11.355 1.635 11.645 1.985 ;
      RECT 14.115 1.635 14.865 1.725 ;
      RECT 15.495 1.635 16.245 1.725 ;
      RECT 16.415 1.635 17.165 1.985 ;
      RECT 23.775 1.635 24.525 1.985 ;
      RECT 5.435 1.725 7.505 1.895 ;
      RECT 7.735 1.725 9.805 1.895 ;
      RECT 10.495 1.725 11.125 1.895 ;
      RECT 12.335 1.725 13.425 1.895 ;
      RECT 14.115 1.725 16.245 1.895 ;
      RECT 7.215 1.895 7.505 1.985 ;
      RECT 9.055 1.895 9.805 1.985 ;
      RECT 10.495 1.895 10.665 3.090 ;
      RECT 13.255 1.895 13.425 2.180 ;
      RECT 14.115 1.895 14.865 1.985 ;
      RECT 15.495 1.895 16.245 1.985 ;
      RECT 3.595 1.985 3.765 2.180 ;
      RECT 7.275 1.985 7.445 2.180 ;
      RECT 10.035 1.985 10.205 2.180 ;
      RECT 11.415 1.985 11.585 3.455 ;
      RECT 16.935 1.985 17.105 3.455 ;
      RECT 17.395 1.985 17.565 2.635 ;
      RECT 17.855 1.985 18.025 2.180 ;
      RECT 23.835 1.985 24.005 2.635 ;
      RECT 0.375 2.180 2.385 2.350 ;
      RECT 3.595 2.180 4.225 2.350 ;
      RECT 7.275 2.180 10.205 2.350 ;
      RECT 13.255 2.180 14.345 2.350 ;
      RECT 17.855 2.180 18.485 2.350 ;
      RECT 21.535 2.180 22.625 2.350 ;
      RECT 24.755 2.180 25.385 2.350 ;
      RECT 0.375 2.350 0.545 3.910 ;
      RECT 4.055 2.350 4.225 3.090 ;
      RECT 14.175 2.350 14.345 2.635 ;
      RECT 18.315 2.350 18.485 2.635 ;
      RECT 25.215 2.350 25.385 2.635 ;
      RECT 14.175 2.635 15.265 2.805 ;
      RECT 17.395 2.635 18.025 2.805 ;
      RECT 18.315 2.635 24.005 2.805 ;
      RECT 25.215 2.635 25.845 2.805 ;
      RECT 15.095 2.805 15.265 3.545 ;
      RECT 17.855 2.805 18.025 3.090 ;
      RECT 25.675 2.805 25.845 3.090 ;
      RECT 4.055 3.090 10.665 3.260 ;
      RECT 17.855 3.090 23.085 3.260 ;
      RECT 25.675 3.090 26.305 3.260 ;
      RECT 22.915 3.260 23.085 3.545 ;
      RECT 26.135 3.260 26.305 4.000 ;
      RECT 10.895 3.455 11.645 3.805 ;
      RECT 16.875 3.455 17.625 3.805 ;
      RECT 19.175 3.455 19.465 4.000 ;
      RECT 20.095 3.455 20.385 3.545 ;
      RECT 24.695 3.455 25.445 3.545 ;
      RECT 26.535 3.455 26.825 3.805 ;
      RECT 2.215 3.545 5.145 3.715 ;
      RECT 15.095 3.545 15.725 3.715 ;
      RECT 20.095 3.545 22.625 3.715 ;
      RECT 22.915 3.545 25.445 3.715 ;
      RECT 2.215 3.715 2.385 4.000 ;
      RECT 4.975 3.715 5.145 4.000 ;
      RECT 15.555 3.715 15.725 4.000 ;
      RECT 20.095 3.715 20.385 3.805 ;
      RECT 22.455 3.715 22.625 3.910 ;
      RECT 24.695 3.715 25.445 3.805 ;
      RECT 0.315 3.910 1.065 4.000 ;
      RECT 3.995 3.910 4.745 4.260 ;
      RECT 9.055 3.910 9.805 4.000 ;
      RECT 19.635 3.910 19.925 4.000 ;
      RECT 21.935 3.910 22.225 4.000 ;
      RECT 22.395 3.910 22.685 4.260 ;
      RECT 22.855 3.910 23.605 4.000 ;
      RECT 0.315 4.000 2.385 4.170 ;
      RECT 4.975 4.000 6.985 4.170 ;
      RECT 9.055 4.000 12.045 4.170 ;
      RECT 15.555 4.000 19.465 4.170 ;
      RECT 19.635 4.000 22.225 4.170 ;
      RECT 22.855 4.000 24.925 4.170 ;
      RECT 26.135 4.000 26.765 4.170 ;
      RECT 0.315 4.170 1.065 4.260 ;
      RECT 6.815 4.170 6.985 4.910 ;
      RECT 9.055 4.170 9.805 4.260 ;
      RECT 11.875 4.170 12.045 4.365 ;
      RECT 19.175 4.170 19.465 4.260 ;
      RECT 19.635 4.170 19.925 4.260 ;
      RECT 21.935 4.170 22.225 4.260 ;
      RECT 22.855 4.170 23.605 4.260 ;
      RECT 24.755 4.170 24.925 4.455 ;
      RECT 26.595 4.170 26.765 4.910 ;
      RECT 4.055 4.260 4.225 4.910 ;
      RECT 1.235 4.365 2.905 4.715 ;
      RECT 3.075 4.365 3.825 4.715 ;
      RECT 4.915 4.365 6.585 4.715 ;
      RECT 9.975 4.365 10.265 4.455 ;
      RECT 10.435 4.365 10.725 4.715 ;
      RECT 11.815 4.365 12.565 4.715 ;
      RECT 14.575 4.365 15.325 4.715 ;
      RECT 16.415 4.365 17.165 4.715 ;
      RECT 21.015 4.365 21.305 4.715 ;
      RECT 25.615 4.365 26.365 4.455 ;
      RECT 9.575 4.455 10.265 4.625 ;
      RECT 24.755 4.455 26.365 4.625 ;
      RECT 9.575 4.625 9.745 4.910 ;
      RECT 9.975 4.625 10.265 4.715 ;
      RECT 25.615 4.625 26.365 4.715 ;
      RECT 1.295 4.715 2.845 5.080 ;
      RECT 3.135 4.715 3.305 4.910 ;
      RECT 4.975 4.715 6.525 5.080 ;
      RECT 10.495 4.715 10.665 4.910 ;
      RECT 15.095 4.715 15.265 4.910 ;
      RECT 16.935 4.715 17.105 4.910 ;
      RECT 21.075 4.715 21.245 4.910 ;
      RECT 3.135 4.910 4.225 5.080 ;
      RECT 6.815 4.910 9.745 5.080 ;
      RECT 10.495 4.910 15.265 5.080 ;
      RECT 16.935 4.910 26.765 5.080 ;
  END
END rudet_sc__detff_monitor_2

END LIBRARY
