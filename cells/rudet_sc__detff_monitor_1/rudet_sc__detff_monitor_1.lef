VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__detff_monitor_1
  CLASS CORE ;
  FOREIGN rudet_sc__detff_monitor_1 ;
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
        RECT 6.305 0.735 6.575 0.815 ;
      LAYER met1 ;
        RECT 5.895 0.815 6.985 0.985 ;
      LAYER met1 ;
        RECT 5.895 0.985 6.065 1.635 ;
      LAYER met1 ;
        RECT 6.305 0.985 6.575 1.520 ;
      LAYER met1 ;
        RECT 5.375 1.635 6.125 1.985 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 23.775 0.725 24.065 0.815 ;
      LAYER met1 ;
        RECT 22.405 0.735 22.675 0.815 ;
      LAYER met1 ;
        RECT 22.405 0.815 24.065 0.985 ;
      LAYER met1 ;
        RECT 22.405 0.985 22.675 1.065 ;
      LAYER met1 ;
        RECT 23.775 0.985 24.065 1.075 ;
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
      RECT 12.305 0.085 12.535 0.820 ;
      RECT 13.915 0.085 14.145 0.755 ;
      RECT 14.605 0.085 14.835 0.750 ;
      RECT 16.445 0.085 16.675 0.750 ;
      RECT 18.285 0.085 18.515 0.820 ;
      RECT 20.125 0.085 20.355 0.820 ;
      RECT 23.805 0.085 24.035 0.820 ;
      RECT 24.725 0.085 24.955 0.820 ;
      RECT 1.280 0.345 1.480 0.380 ;
      RECT 4.040 0.345 4.240 0.380 ;
      RECT 4.960 0.345 5.620 0.380 ;
      RECT 6.800 0.345 7.460 0.380 ;
      RECT 7.720 0.345 7.920 0.380 ;
      RECT 8.640 0.345 8.840 0.380 ;
      RECT 9.560 0.345 9.760 0.380 ;
      RECT 10.020 0.345 10.680 0.380 ;
      RECT 11.400 0.345 12.060 0.380 ;
      RECT 15.540 0.345 15.740 0.380 ;
      RECT 17.380 0.345 17.580 0.380 ;
      RECT 1.265 0.380 1.495 1.925 ;
      RECT 4.025 0.380 4.255 1.015 ;
      RECT 4.945 0.380 5.620 0.545 ;
      RECT 6.785 0.380 7.460 0.545 ;
      RECT 7.705 0.380 7.935 1.015 ;
      RECT 8.625 0.380 8.855 2.225 ;
      RECT 9.545 0.380 9.775 1.015 ;
      RECT 10.020 0.380 10.695 0.545 ;
      RECT 11.385 0.380 12.060 0.545 ;
      RECT 15.525 0.380 15.755 1.925 ;
      RECT 17.365 0.380 17.595 1.240 ;
      RECT 3.105 0.450 3.335 0.800 ;
      RECT 13.225 0.450 13.455 1.925 ;
      RECT 19.205 0.450 19.435 0.785 ;
      RECT 21.045 0.450 21.275 0.820 ;
      RECT 21.965 0.450 22.195 1.015 ;
      RECT 22.885 0.450 23.115 0.820 ;
      RECT 25.645 0.450 25.875 0.785 ;
      RECT 4.945 0.545 5.175 0.750 ;
      RECT 5.420 0.545 5.620 1.710 ;
      RECT 6.785 0.545 7.015 0.750 ;
      RECT 7.260 0.545 7.460 1.710 ;
      RECT 10.020 0.545 10.220 1.695 ;
      RECT 10.465 0.545 10.695 0.750 ;
      RECT 11.385 0.545 11.615 0.750 ;
      RECT 11.860 0.545 12.060 0.785 ;
      RECT 0.805 0.785 1.035 1.925 ;
      RECT 1.725 0.785 1.955 1.925 ;
      RECT 2.645 0.785 2.875 1.345 ;
      RECT 6.325 0.785 6.555 1.470 ;
      RECT 8.165 0.785 8.395 1.470 ;
      RECT 9.085 0.785 9.315 1.470 ;
      RECT 10.925 0.785 11.155 1.345 ;
      RECT 11.845 0.785 12.075 1.015 ;
      RECT 12.765 0.785 12.995 1.470 ;
      RECT 15.065 0.785 15.295 1.345 ;
      RECT 15.985 0.785 16.215 1.345 ;
      RECT 16.905 0.785 17.135 1.470 ;
      RECT 18.745 0.785 18.975 1.470 ;
      RECT 19.205 0.785 19.895 1.015 ;
      RECT 21.505 0.785 21.735 1.470 ;
      RECT 22.425 0.785 22.655 1.345 ;
      RECT 25.185 0.785 25.415 1.470 ;
      RECT 25.645 0.785 26.335 1.015 ;
      RECT 3.105 0.800 3.780 0.820 ;
      RECT 3.120 0.820 3.780 1.000 ;
      RECT 4.485 0.975 4.715 1.470 ;
      RECT 20.585 0.975 20.815 1.470 ;
      RECT 23.345 0.975 23.575 1.470 ;
      RECT 3.580 1.000 3.780 1.710 ;
      RECT 19.680 1.015 19.880 1.710 ;
      RECT 6.785 1.240 7.015 1.710 ;
      RECT 11.385 1.240 11.615 1.925 ;
      RECT 17.365 1.240 18.055 1.925 ;
      RECT 21.045 1.240 21.275 1.925 ;
      RECT 7.705 1.485 7.935 2.225 ;
      RECT 9.545 1.485 9.775 2.165 ;
      RECT 0.345 1.550 0.575 2.635 ;
      RECT 2.185 1.550 2.415 2.635 ;
      RECT 3.105 1.550 3.335 1.710 ;
      RECT 4.025 1.550 4.255 1.710 ;
      RECT 4.945 1.550 5.175 1.710 ;
      RECT 10.465 1.550 10.695 1.710 ;
      RECT 12.305 1.550 12.535 2.635 ;
      RECT 14.605 1.550 14.835 2.635 ;
      RECT 18.285 1.550 18.515 2.635 ;
      RECT 19.205 1.550 19.435 1.710 ;
      RECT 20.125 1.550 20.355 1.920 ;
      RECT 21.965 1.550 22.195 1.695 ;
      RECT 22.885 1.550 23.115 2.635 ;
      RECT 23.805 1.550 24.035 1.695 ;
      RECT 24.725 1.550 24.955 2.635 ;
      RECT 25.645 1.550 25.875 1.695 ;
      RECT 13.915 1.565 14.145 2.635 ;
      RECT 5.865 1.610 6.095 2.635 ;
      RECT 16.445 1.610 16.675 2.635 ;
      RECT 2.645 1.695 2.875 1.925 ;
      RECT 10.005 1.695 10.235 1.925 ;
      RECT 10.925 1.695 11.155 1.710 ;
      RECT 11.845 1.695 12.075 1.925 ;
      RECT 15.065 1.695 15.295 1.925 ;
      RECT 15.985 1.695 16.215 1.925 ;
      RECT 21.965 1.695 22.655 1.925 ;
      RECT 23.805 1.695 24.495 1.925 ;
      RECT 25.645 1.695 26.335 1.925 ;
      RECT 3.105 1.710 4.255 1.910 ;
      RECT 4.500 1.710 5.620 1.910 ;
      RECT 6.785 1.710 7.460 1.910 ;
      RECT 10.465 1.710 11.155 1.910 ;
      RECT 19.205 1.710 19.880 1.910 ;
      RECT 3.105 1.910 3.335 1.920 ;
      RECT 4.025 1.910 4.255 1.920 ;
      RECT 4.500 1.910 4.700 2.165 ;
      RECT 4.945 1.910 5.175 1.920 ;
      RECT 6.785 1.910 7.015 2.350 ;
      RECT 10.465 1.910 10.695 1.920 ;
      RECT 10.925 1.910 11.155 1.925 ;
      RECT 19.205 1.910 19.435 1.920 ;
      RECT 20.140 1.920 20.340 2.165 ;
      RECT 0.820 1.925 1.020 2.165 ;
      RECT 1.740 1.925 1.940 2.165 ;
      RECT 2.660 1.925 2.860 2.165 ;
      RECT 11.860 1.925 12.060 2.165 ;
      RECT 15.080 1.925 15.280 2.165 ;
      RECT 16.000 1.925 16.200 2.165 ;
      RECT 17.365 1.925 17.595 2.350 ;
      RECT 21.980 1.925 22.180 2.165 ;
      RECT 0.820 2.165 1.940 2.365 ;
      RECT 2.660 2.165 4.700 2.365 ;
      RECT 9.545 2.165 12.060 2.225 ;
      RECT 15.080 2.165 16.200 2.365 ;
      RECT 20.140 2.165 22.180 2.365 ;
      RECT 9.560 2.225 12.060 2.365 ;
      RECT 0.000 2.635 27.140 2.805 ;
      RECT 0.345 2.805 0.575 3.890 ;
      RECT 2.185 2.805 2.415 3.890 ;
      RECT 4.025 2.805 4.255 3.890 ;
      RECT 5.865 2.805 6.095 3.890 ;
      RECT 7.705 2.805 7.935 3.890 ;
      RECT 9.545 2.805 9.775 3.890 ;
      RECT 13.915 2.805 14.145 3.870 ;
      RECT 14.605 2.805 14.835 3.890 ;
      RECT 16.445 2.805 16.675 3.890 ;
      RECT 18.285 2.805 18.515 3.890 ;
      RECT 19.205 2.805 19.435 3.830 ;
      RECT 21.045 2.805 21.275 3.890 ;
      RECT 25.645 2.805 25.875 3.890 ;
      RECT 10.020 3.075 12.060 3.275 ;
      RECT 21.520 3.075 23.100 3.215 ;
      RECT 24.280 3.075 25.400 3.275 ;
      RECT 20.125 3.090 20.355 3.515 ;
      RECT 21.520 3.215 23.115 3.275 ;
      RECT 23.805 3.215 24.035 5.060 ;
      RECT 10.020 3.275 10.220 3.515 ;
      RECT 11.860 3.275 12.060 3.515 ;
      RECT 21.520 3.275 21.720 3.515 ;
      RECT 22.885 3.275 23.115 3.955 ;
      RECT 24.280 3.275 24.480 3.515 ;
      RECT 25.200 3.275 25.400 4.895 ;
      RECT 1.265 3.515 1.955 3.745 ;
      RECT 3.105 3.515 3.795 3.745 ;
      RECT 4.945 3.515 5.635 3.745 ;
      RECT 6.785 3.515 7.015 3.970 ;
      RECT 10.005 3.515 10.235 3.745 ;
      RECT 11.385 3.515 11.615 3.530 ;
      RECT 11.845 3.515 12.075 4.655 ;
      RECT 12.305 3.515 12.535 4.990 ;
      RECT 12.765 3.515 12.995 3.530 ;
      RECT 15.525 3.515 16.215 3.745 ;
      RECT 17.825 3.515 18.055 3.530 ;
      RECT 20.125 3.515 20.815 3.745 ;
      RECT 21.505 3.515 21.735 3.745 ;
      RECT 21.965 3.515 22.195 4.440 ;
      RECT 24.265 3.515 24.495 3.745 ;
      RECT 24.725 3.515 24.955 3.890 ;
      RECT 26.565 3.515 26.795 4.990 ;
      RECT 8.625 3.520 8.855 3.530 ;
      RECT 10.465 3.520 10.695 3.530 ;
      RECT 13.225 3.520 13.455 3.530 ;
      RECT 17.365 3.520 17.595 3.530 ;
      RECT 8.625 3.530 9.300 3.730 ;
      RECT 10.465 3.530 11.615 3.730 ;
      RECT 12.765 3.530 13.455 3.730 ;
      RECT 17.365 3.530 18.055 3.730 ;
      RECT 8.625 3.730 8.855 3.890 ;
      RECT 9.100 3.730 9.300 4.425 ;
      RECT 10.465 3.730 10.695 3.890 ;
      RECT 10.940 3.730 11.140 4.440 ;
      RECT 11.385 3.730 11.615 3.890 ;
      RECT 12.765 3.730 12.995 3.745 ;
      RECT 13.225 3.730 13.455 3.890 ;
      RECT 17.365 3.730 17.595 3.890 ;
      RECT 17.825 3.730 18.055 3.745 ;
      RECT 1.265 3.745 1.495 3.890 ;
      RECT 3.105 3.745 3.335 3.890 ;
      RECT 4.945 3.745 5.175 3.890 ;
      RECT 5.405 3.745 5.635 4.425 ;
      RECT 15.525 3.745 15.755 3.890 ;
      RECT 20.125 3.745 20.355 3.830 ;
      RECT 20.600 3.745 20.800 4.425 ;
      RECT 0.805 3.970 1.035 4.655 ;
      RECT 2.645 3.970 2.875 4.655 ;
      RECT 4.485 3.970 4.715 4.655 ;
      RECT 6.325 3.970 6.555 4.655 ;
      RECT 6.785 3.970 7.475 4.655 ;
      RECT 8.165 3.970 8.395 4.655 ;
      RECT 15.065 3.970 15.295 4.655 ;
      RECT 16.905 3.970 17.135 4.655 ;
      RECT 23.345 3.970 23.575 4.465 ;
      RECT 26.105 3.970 26.335 4.465 ;
      RECT 10.005 4.095 10.235 4.655 ;
      RECT 12.765 4.095 12.995 4.655 ;
      RECT 17.825 4.095 18.055 4.655 ;
      RECT 19.665 4.095 19.895 4.655 ;
      RECT 21.505 4.095 21.735 4.655 ;
      RECT 24.265 4.095 24.495 4.655 ;
      RECT 1.265 4.425 1.955 4.655 ;
      RECT 3.105 4.425 3.795 4.655 ;
      RECT 4.945 4.425 5.635 4.655 ;
      RECT 8.625 4.425 9.315 4.655 ;
      RECT 11.385 4.425 11.615 4.990 ;
      RECT 13.225 4.425 13.455 4.990 ;
      RECT 15.525 4.425 16.215 4.655 ;
      RECT 18.285 4.425 18.515 4.990 ;
      RECT 20.585 4.425 20.815 4.655 ;
      RECT 10.480 4.440 11.140 4.620 ;
      RECT 21.965 4.440 23.100 4.620 ;
      RECT 0.345 4.620 0.575 5.355 ;
      RECT 2.185 4.620 2.415 5.355 ;
      RECT 4.025 4.620 4.255 5.355 ;
      RECT 5.865 4.620 6.095 5.355 ;
      RECT 7.705 4.620 7.935 5.355 ;
      RECT 9.545 4.620 9.775 5.355 ;
      RECT 10.465 4.620 11.140 4.640 ;
      RECT 14.605 4.620 14.835 5.355 ;
      RECT 16.445 4.620 16.675 5.355 ;
      RECT 17.365 4.620 17.595 4.990 ;
      RECT 21.045 4.620 21.275 5.355 ;
      RECT 21.965 4.620 23.115 4.640 ;
      RECT 25.645 4.620 25.875 5.355 ;
      RECT 10.465 4.640 10.695 4.990 ;
      RECT 21.965 4.640 22.195 4.990 ;
      RECT 22.885 4.640 23.115 4.990 ;
      RECT 1.265 4.655 1.495 4.990 ;
      RECT 3.105 4.655 3.335 4.990 ;
      RECT 4.945 4.655 5.175 4.990 ;
      RECT 6.785 4.655 7.015 4.990 ;
      RECT 8.625 4.655 8.855 4.990 ;
      RECT 15.525 4.655 15.755 4.990 ;
      RECT 20.600 4.655 20.800 4.895 ;
      RECT 13.915 4.680 14.145 5.355 ;
      RECT 19.205 4.690 19.435 5.355 ;
      RECT 20.125 4.690 20.355 4.895 ;
      RECT 24.725 4.690 24.955 4.895 ;
      RECT 20.125 4.895 20.800 5.060 ;
      RECT 24.725 4.895 25.400 5.060 ;
      RECT 20.140 5.060 20.800 5.095 ;
      RECT 23.820 5.060 24.020 5.095 ;
      RECT 24.740 5.060 25.400 5.095 ;
      RECT 0.000 5.355 27.140 5.525 ;
    LAYER met1 ;
      RECT 1.235 0.725 1.525 1.520 ;
      RECT 2.615 0.725 3.365 1.075 ;
      RECT 7.675 0.725 7.965 1.075 ;
      RECT 8.595 0.725 8.885 1.975 ;
      RECT 9.515 0.725 10.265 1.075 ;
      RECT 11.355 0.725 12.105 1.075 ;
      RECT 14.115 0.725 14.865 1.075 ;
      RECT 15.035 0.725 15.325 1.075 ;
      RECT 15.955 0.725 16.245 1.075 ;
      RECT 17.345 0.725 18.995 1.440 ;
      RECT 21.935 0.725 22.225 1.075 ;
      RECT 24.695 0.725 25.445 1.075 ;
      RECT 0.785 0.735 1.055 1.975 ;
      RECT 1.705 0.735 1.975 1.190 ;
      RECT 8.145 0.735 8.415 1.270 ;
      RECT 9.065 0.735 9.335 1.270 ;
      RECT 10.905 0.735 11.175 1.065 ;
      RECT 12.735 0.735 13.025 1.270 ;
      RECT 13.205 0.735 13.475 0.815 ;
      RECT 15.495 0.735 15.785 1.985 ;
      RECT 16.885 0.735 17.155 0.815 ;
      RECT 19.185 0.735 19.915 0.815 ;
      RECT 21.485 0.735 21.755 0.815 ;
      RECT 13.205 0.815 13.885 1.190 ;
      RECT 16.475 0.815 17.155 0.985 ;
      RECT 19.185 0.815 21.755 0.985 ;
      RECT 16.475 0.985 16.645 1.725 ;
      RECT 16.885 0.985 17.155 1.520 ;
      RECT 19.185 0.985 19.915 1.065 ;
      RECT 21.485 0.985 21.755 1.520 ;
      RECT 10.955 1.065 11.125 1.270 ;
      RECT 11.355 1.075 12.045 1.440 ;
      RECT 14.635 1.075 14.805 1.725 ;
      RECT 25.155 1.075 25.445 1.520 ;
      RECT 4.455 1.180 5.205 1.530 ;
      RECT 6.755 1.180 7.045 1.270 ;
      RECT 21.015 1.180 21.305 1.975 ;
      RECT 22.855 1.180 23.605 1.530 ;
      RECT 1.695 1.190 1.985 1.635 ;
      RECT 13.195 1.190 13.885 1.895 ;
      RECT 20.565 1.190 20.835 1.270 ;
      RECT 6.755 1.270 8.415 1.440 ;
      RECT 9.065 1.270 11.125 1.440 ;
      RECT 12.335 1.270 13.025 1.440 ;
      RECT 20.155 1.270 20.835 1.440 ;
      RECT 6.755 1.440 7.045 1.985 ;
      RECT 8.145 1.440 8.415 1.520 ;
      RECT 9.065 1.440 9.335 1.520 ;
      RECT 10.495 1.440 10.665 1.635 ;
      RECT 11.355 1.440 11.645 1.520 ;
      RECT 12.335 1.440 12.505 1.725 ;
      RECT 12.735 1.440 13.025 1.530 ;
      RECT 17.345 1.440 18.085 1.520 ;
      RECT 18.725 1.440 18.995 1.520 ;
      RECT 20.155 1.440 20.325 1.635 ;
      RECT 20.565 1.440 20.835 1.520 ;
      RECT 1.245 1.520 1.515 1.975 ;
      RECT 11.365 1.520 11.635 1.975 ;
      RECT 17.345 1.520 18.075 1.975 ;
      RECT 1.695 1.635 3.365 1.985 ;
      RECT 7.215 1.635 7.955 1.985 ;
      RECT 9.515 1.635 9.805 1.985 ;
      RECT 9.975 1.635 10.265 1.985 ;
      RECT 10.435 1.635 10.725 1.985 ;
      RECT 10.895 1.635 11.185 1.985 ;
      RECT 20.095 1.635 20.385 1.985 ;
      RECT 21.935 1.635 22.685 1.985 ;
      RECT 23.775 1.635 24.525 1.985 ;
      RECT 11.825 1.645 12.095 1.725 ;
      RECT 15.045 1.645 15.315 1.725 ;
      RECT 15.965 1.645 16.235 1.725 ;
      RECT 11.825 1.725 12.505 1.895 ;
      RECT 14.635 1.725 15.315 1.895 ;
      RECT 15.965 1.725 16.645 1.895 ;
      RECT 11.825 1.895 12.095 1.975 ;
      RECT 13.195 1.895 13.485 1.985 ;
      RECT 15.045 1.895 15.315 1.975 ;
      RECT 15.965 1.895 16.235 1.975 ;
      RECT 0.315 3.455 1.065 3.805 ;
      RECT 8.595 3.455 9.345 3.545 ;
      RECT 10.435 3.455 10.725 4.000 ;
      RECT 10.895 3.455 11.185 4.260 ;
      RECT 11.355 3.455 11.645 3.805 ;
      RECT 12.735 3.455 13.025 3.805 ;
      RECT 13.195 3.455 13.945 3.805 ;
      RECT 14.115 3.455 14.865 3.805 ;
      RECT 16.875 3.455 17.625 3.805 ;
      RECT 17.795 3.455 18.545 3.805 ;
      RECT 20.095 3.455 20.845 3.805 ;
      RECT 21.935 3.455 22.685 3.805 ;
      RECT 24.695 3.455 25.445 3.805 ;
      RECT 26.075 3.455 26.365 4.260 ;
      RECT 1.245 3.465 1.975 3.795 ;
      RECT 3.085 3.465 3.815 3.795 ;
      RECT 4.925 3.465 5.665 3.795 ;
      RECT 6.765 3.465 7.035 3.920 ;
      RECT 9.985 3.465 10.255 3.545 ;
      RECT 11.825 3.465 12.095 4.705 ;
      RECT 12.275 3.465 12.565 4.705 ;
      RECT 15.505 3.465 16.235 3.795 ;
      RECT 21.485 3.465 21.755 3.795 ;
      RECT 22.865 3.465 23.135 3.545 ;
      RECT 24.245 3.465 24.515 3.545 ;
      RECT 26.545 3.465 26.815 4.455 ;
      RECT 8.595 3.545 10.255 3.715 ;
      RECT 22.865 3.545 24.515 3.715 ;
      RECT 8.595 3.715 9.345 3.805 ;
      RECT 9.985 3.715 10.255 3.795 ;
      RECT 22.865 3.715 23.135 3.795 ;
      RECT 24.245 3.715 24.515 3.795 ;
      RECT 1.295 3.795 1.465 4.365 ;
      RECT 3.135 3.795 3.305 4.365 ;
      RECT 4.975 3.795 5.665 4.365 ;
      RECT 15.555 3.795 15.725 4.365 ;
      RECT 21.535 3.795 21.705 4.000 ;
      RECT 0.775 3.805 1.065 4.250 ;
      RECT 13.255 3.805 13.425 4.000 ;
      RECT 14.635 3.805 14.805 4.365 ;
      RECT 16.875 3.805 17.165 4.250 ;
      RECT 18.315 3.805 18.485 4.375 ;
      RECT 21.935 3.805 22.225 4.250 ;
      RECT 9.515 3.910 9.805 4.000 ;
      RECT 15.035 3.910 15.325 4.715 ;
      RECT 18.715 3.910 19.005 4.000 ;
      RECT 23.315 3.910 23.605 4.260 ;
      RECT 2.615 3.920 2.905 4.365 ;
      RECT 4.455 3.920 4.745 4.365 ;
      RECT 6.295 3.920 6.585 4.365 ;
      RECT 6.765 3.920 7.495 4.000 ;
      RECT 8.145 3.920 8.415 4.000 ;
      RECT 23.775 3.920 24.065 4.455 ;
      RECT 6.765 4.000 8.415 4.170 ;
      RECT 9.515 4.000 10.725 4.170 ;
      RECT 12.795 4.000 13.425 4.170 ;
      RECT 18.715 4.000 21.705 4.170 ;
      RECT 6.765 4.170 7.495 4.705 ;
      RECT 8.145 4.170 8.415 4.705 ;
      RECT 9.515 4.170 9.805 4.260 ;
      RECT 10.435 4.170 10.725 4.260 ;
      RECT 12.795 4.170 12.965 4.375 ;
      RECT 18.715 4.170 19.005 4.715 ;
      RECT 0.785 4.250 1.055 4.705 ;
      RECT 16.885 4.250 17.155 4.705 ;
      RECT 21.945 4.250 22.215 4.705 ;
      RECT 10.955 4.260 11.125 4.455 ;
      RECT 1.235 4.365 2.905 4.715 ;
      RECT 3.075 4.365 4.745 4.715 ;
      RECT 4.925 4.365 6.585 4.715 ;
      RECT 13.195 4.365 13.945 4.715 ;
      RECT 14.115 4.365 14.865 4.715 ;
      RECT 15.495 4.365 16.245 4.715 ;
      RECT 17.335 4.365 18.085 4.715 ;
      RECT 19.635 4.365 20.385 4.715 ;
      RECT 22.395 4.365 23.145 4.455 ;
      RECT 24.235 4.365 25.905 4.455 ;
      RECT 8.605 4.375 9.335 4.455 ;
      RECT 9.985 4.375 10.255 4.455 ;
      RECT 11.365 4.375 11.635 4.455 ;
      RECT 12.745 4.375 13.015 4.705 ;
      RECT 18.265 4.375 18.535 4.705 ;
      RECT 20.565 4.375 20.835 4.455 ;
      RECT 21.485 4.375 21.755 4.455 ;
      RECT 8.605 4.455 11.635 4.625 ;
      RECT 20.565 4.455 21.755 4.625 ;
      RECT 22.395 4.455 24.065 4.625 ;
      RECT 24.235 4.455 26.815 4.625 ;
      RECT 8.605 4.625 9.335 4.705 ;
      RECT 9.985 4.625 10.255 4.705 ;
      RECT 11.365 4.625 11.635 4.705 ;
      RECT 20.565 4.625 20.835 4.705 ;
      RECT 21.485 4.625 21.755 4.705 ;
      RECT 22.395 4.625 23.145 4.715 ;
      RECT 23.775 4.625 24.065 4.715 ;
      RECT 24.235 4.625 25.905 4.715 ;
      RECT 26.545 4.625 26.815 4.705 ;
    LAYER met2 ;
      RECT 1.295 0.360 9.745 0.530 ;
      RECT 11.875 0.360 16.185 0.530 ;
      RECT 17.855 0.360 24.005 0.530 ;
      RECT 24.295 0.360 26.765 0.530 ;
      RECT 1.295 0.530 1.465 0.725 ;
      RECT 2.675 0.530 2.845 0.725 ;
      RECT 7.275 0.530 7.445 1.635 ;
      RECT 9.575 0.530 9.745 0.725 ;
      RECT 11.875 0.530 12.045 0.725 ;
      RECT 15.095 0.530 15.265 0.725 ;
      RECT 16.015 0.530 16.185 0.725 ;
      RECT 17.855 0.530 18.025 0.725 ;
      RECT 23.835 0.530 24.005 0.725 ;
      RECT 24.295 0.530 24.465 1.270 ;
      RECT 26.595 0.530 26.765 4.910 ;
      RECT 1.235 0.725 1.525 1.075 ;
      RECT 2.615 0.725 3.365 1.075 ;
      RECT 7.675 0.725 7.965 1.075 ;
      RECT 8.595 0.725 8.885 1.270 ;
      RECT 9.515 0.725 10.265 1.075 ;
      RECT 11.355 0.725 12.105 1.075 ;
      RECT 14.115 0.725 14.865 0.815 ;
      RECT 15.035 0.725 15.325 1.075 ;
      RECT 15.955 0.725 16.245 1.075 ;
      RECT 17.795 0.725 18.545 1.075 ;
      RECT 21.935 0.725 22.225 0.815 ;
      RECT 23.775 0.725 24.065 1.075 ;
      RECT 24.695 0.725 25.445 1.075 ;
      RECT 12.335 0.815 14.865 0.985 ;
      RECT 19.235 0.815 22.225 0.985 ;
      RECT 12.335 0.985 12.505 1.270 ;
      RECT 14.115 0.985 14.865 1.075 ;
      RECT 19.235 0.985 19.405 1.270 ;
      RECT 21.075 0.985 21.245 1.180 ;
      RECT 21.935 0.985 22.225 1.075 ;
      RECT 7.735 1.075 7.905 1.725 ;
      RECT 25.215 1.075 25.385 2.180 ;
      RECT 4.455 1.180 5.205 1.270 ;
      RECT 6.755 1.180 7.045 1.270 ;
      RECT 12.735 1.180 13.025 1.270 ;
      RECT 15.495 1.180 15.785 1.725 ;
      RECT 21.015 1.180 21.305 1.530 ;
      RECT 22.855 1.180 23.605 1.270 ;
      RECT 1.295 1.270 7.045 1.440 ;
      RECT 8.595 1.270 12.505 1.440 ;
      RECT 12.735 1.270 13.885 1.440 ;
      RECT 17.395 1.270 19.405 1.440 ;
      RECT 19.695 1.270 20.785 1.440 ;
      RECT 22.855 1.270 24.465 1.440 ;
      RECT 1.295 1.440 1.465 1.725 ;
      RECT 4.455 1.440 5.205 1.530 ;
      RECT 6.355 1.440 6.525 2.635 ;
      RECT 6.755 1.440 7.045 1.985 ;
      RECT 8.595 1.440 8.885 1.530 ;
      RECT 12.735 1.440 13.025 1.530 ;
      RECT 13.715 1.440 13.885 1.725 ;
      RECT 17.395 1.440 17.565 1.725 ;
      RECT 19.695 1.440 19.865 1.725 ;
      RECT 20.615 1.440 20.785 1.725 ;
      RECT 22.855 1.440 23.605 1.530 ;
      RECT 1.695 1.635 3.365 1.985 ;
      RECT 3.535 1.635 4.285 1.985 ;
      RECT 5.375 1.635 6.125 1.985 ;
      RECT 7.215 1.635 7.505 1.985 ;
      RECT 9.515 1.635 9.805 1.725 ;
      RECT 9.975 1.635 10.265 1.985 ;
      RECT 10.435 1.635 10.725 1.985 ;
      RECT 10.895 1.635 11.185 1.725 ;
      RECT 13.195 1.635 13.485 1.725 ;
      RECT 20.095 1.635 20.385 1.985 ;
      RECT 21.935 1.635 22.685 1.725 ;
      RECT 23.775 1.635 24.525 1.725 ;
      RECT 0.835 1.725 1.465 1.895 ;
      RECT 7.735 1.725 9.805 1.895 ;
      RECT 10.895 1.725 13.485 1.895 ;
      RECT 13.715 1.725 15.785 1.895 ;
      RECT 16.935 1.725 17.565 1.895 ;
      RECT 18.315 1.725 19.865 1.895 ;
      RECT 20.615 1.725 21.245 1.895 ;
      RECT 21.935 1.725 24.525 1.895 ;
      RECT 0.835 1.895 1.005 3.455 ;
      RECT 9.515 1.895 9.805 1.985 ;
      RECT 10.895 1.895 11.185 1.985 ;
      RECT 13.195 1.895 13.485 1.985 ;
      RECT 15.495 1.895 15.785 1.985 ;
      RECT 16.935 1.895 17.105 3.455 ;
      RECT 18.315 1.895 18.485 3.455 ;
      RECT 21.075 1.895 21.245 2.180 ;
      RECT 21.935 1.895 22.685 1.985 ;
      RECT 23.775 1.895 24.525 1.985 ;
      RECT 3.595 1.985 3.765 4.000 ;
      RECT 5.895 1.985 6.065 4.000 ;
      RECT 10.035 1.985 10.205 4.910 ;
      RECT 10.495 1.985 10.665 2.180 ;
      RECT 20.155 1.985 20.325 3.455 ;
      RECT 10.495 2.180 13.425 2.350 ;
      RECT 21.075 2.180 25.385 2.350 ;
      RECT 10.495 2.350 10.665 3.455 ;
      RECT 13.255 2.350 13.425 3.455 ;
      RECT 6.355 2.635 6.985 2.805 ;
      RECT 22.915 2.635 24.925 2.805 ;
      RECT 6.815 2.805 6.985 3.545 ;
      RECT 22.915 2.805 23.085 3.090 ;
      RECT 24.755 2.805 24.925 3.455 ;
      RECT 10.955 3.090 12.045 3.260 ;
      RECT 21.995 3.090 23.085 3.260 ;
      RECT 10.955 3.260 11.125 3.455 ;
      RECT 11.875 3.260 12.045 3.545 ;
      RECT 21.995 3.260 22.165 3.455 ;
      RECT 0.315 3.455 1.065 3.805 ;
      RECT 8.595 3.455 9.345 3.545 ;
      RECT 10.435 3.455 10.725 4.260 ;
      RECT 10.895 3.455 11.185 4.260 ;
      RECT 11.355 3.455 11.645 3.805 ;
      RECT 12.735 3.455 13.025 3.545 ;
      RECT 13.195 3.455 13.945 3.805 ;
      RECT 14.115 3.455 14.865 3.545 ;
      RECT 16.875 3.455 17.625 3.805 ;
      RECT 17.795 3.455 18.545 3.805 ;
      RECT 20.095 3.455 20.845 3.805 ;
      RECT 21.935 3.455 22.685 3.805 ;
      RECT 24.695 3.455 25.445 3.805 ;
      RECT 26.075 3.455 26.365 4.000 ;
      RECT 6.815 3.545 9.345 3.715 ;
      RECT 11.875 3.545 13.025 3.715 ;
      RECT 14.115 3.545 16.645 3.715 ;
      RECT 8.595 3.715 9.345 3.805 ;
      RECT 12.735 3.715 13.025 3.805 ;
      RECT 14.115 3.715 14.865 3.805 ;
      RECT 16.475 3.715 16.645 4.000 ;
      RECT 11.415 3.805 11.585 4.000 ;
      RECT 5.375 3.910 5.665 4.365 ;
      RECT 9.515 3.910 9.805 4.000 ;
      RECT 12.275 3.910 12.565 4.000 ;
      RECT 15.035 3.910 15.325 4.000 ;
      RECT 18.715 3.910 19.005 4.000 ;
      RECT 23.315 3.910 23.605 4.000 ;
      RECT 3.595 4.000 5.145 4.170 ;
      RECT 5.895 4.000 9.805 4.170 ;
      RECT 11.415 4.000 12.045 4.170 ;
      RECT 12.275 4.000 15.325 4.170 ;
      RECT 16.475 4.000 19.005 4.170 ;
      RECT 19.235 4.000 26.365 4.170 ;
      RECT 4.975 4.170 5.145 4.910 ;
      RECT 9.515 4.170 9.805 4.260 ;
      RECT 11.875 4.170 12.045 4.455 ;
      RECT 12.275 4.170 12.565 4.260 ;
      RECT 15.035 4.170 15.325 4.715 ;
      RECT 18.715 4.170 19.005 4.715 ;
      RECT 19.235 4.170 19.405 4.910 ;
      RECT 23.315 4.170 23.605 4.260 ;
      RECT 26.075 4.170 26.365 4.260 ;
      RECT 1.235 4.365 2.905 4.715 ;
      RECT 3.075 4.365 4.745 4.715 ;
      RECT 5.375 4.365 6.585 4.715 ;
      RECT 13.195 4.365 13.945 4.455 ;
      RECT 14.115 4.365 14.865 4.715 ;
      RECT 15.495 4.365 16.245 4.715 ;
      RECT 17.335 4.365 18.085 4.715 ;
      RECT 19.635 4.365 20.385 4.455 ;
      RECT 22.395 4.365 23.145 4.455 ;
      RECT 23.775 4.365 24.065 4.715 ;
      RECT 24.235 4.365 25.905 4.715 ;
      RECT 11.875 4.455 13.945 4.625 ;
      RECT 19.635 4.455 23.145 4.625 ;
      RECT 13.195 4.625 13.945 4.715 ;
      RECT 19.635 4.625 20.385 4.715 ;
      RECT 22.395 4.625 23.145 4.715 ;
      RECT 1.295 4.715 2.845 5.080 ;
      RECT 3.135 4.715 4.685 5.080 ;
      RECT 14.635 4.715 14.805 4.910 ;
      RECT 15.555 4.715 15.725 4.910 ;
      RECT 17.395 4.715 17.565 4.910 ;
      RECT 19.695 4.715 19.865 4.910 ;
      RECT 23.835 4.715 24.005 4.910 ;
      RECT 4.975 4.910 14.805 5.080 ;
      RECT 15.555 4.910 19.405 5.080 ;
      RECT 19.695 4.910 26.765 5.080 ;
  END
END rudet_sc__detff_monitor_1

END LIBRARY
