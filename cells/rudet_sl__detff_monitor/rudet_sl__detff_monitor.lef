VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__detff_monitor
  CLASS CORE ;
  FOREIGN rudet_sl__detff_monitor ;
  ORIGIN 0.000 0.000 ;
  SIZE 37.060 BY 4.080 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.895 0.605 2.185 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.875 0.605 1.165 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.195 1.895 37.060 2.185 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.195 0.875 37.060 1.165 ;
    END
  END ERR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 37.060 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 37.060 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 37.060 0.145 ;
      RECT 4.025 0.145 4.255 1.165 ;
      RECT 7.705 0.145 7.935 1.165 ;
      RECT 11.385 0.145 11.615 1.165 ;
      RECT 14.145 0.145 14.375 1.100 ;
      RECT 16.905 0.145 17.135 1.100 ;
      RECT 19.665 0.145 19.895 1.100 ;
      RECT 22.425 0.145 22.655 1.100 ;
      RECT 29.785 0.145 30.015 1.165 ;
      RECT 34.385 0.145 34.615 1.100 ;
      RECT 36.225 0.145 36.455 1.100 ;
      RECT 5.865 0.395 6.095 1.165 ;
      RECT 25.185 0.395 25.415 1.135 ;
      RECT 32.545 0.395 32.775 1.135 ;
      RECT 0.345 0.425 0.575 1.645 ;
      RECT 1.265 0.425 1.495 1.645 ;
      RECT 2.185 0.425 2.415 1.645 ;
      RECT 4.945 0.425 5.175 0.905 ;
      RECT 6.785 0.425 7.015 1.645 ;
      RECT 10.465 0.425 10.695 0.905 ;
      RECT 12.305 0.425 12.535 0.905 ;
      RECT 27.025 0.425 27.255 0.905 ;
      RECT 27.945 0.425 28.175 1.165 ;
      RECT 30.705 0.425 30.935 0.905 ;
      RECT 3.105 0.730 3.335 0.905 ;
      RECT 8.625 0.730 8.855 0.905 ;
      RECT 13.225 0.730 13.455 0.905 ;
      RECT 15.065 0.730 15.295 0.905 ;
      RECT 15.985 0.730 16.215 0.905 ;
      RECT 17.825 0.730 18.055 0.905 ;
      RECT 18.745 0.730 18.975 0.905 ;
      RECT 20.585 0.730 20.815 0.905 ;
      RECT 21.505 0.730 21.735 0.905 ;
      RECT 23.345 0.730 23.575 0.905 ;
      RECT 24.265 0.730 24.495 1.135 ;
      RECT 26.105 0.730 26.335 1.645 ;
      RECT 28.865 0.730 29.095 0.905 ;
      RECT 31.625 0.730 31.855 0.905 ;
      RECT 33.465 0.730 33.695 0.905 ;
      RECT 35.305 0.730 35.535 0.905 ;
      RECT 1.725 0.905 1.955 1.645 ;
      RECT 2.645 0.905 3.335 1.135 ;
      RECT 4.485 0.905 5.175 1.135 ;
      RECT 5.405 0.905 5.635 1.645 ;
      RECT 6.325 0.905 6.555 1.415 ;
      RECT 8.625 0.905 9.315 1.135 ;
      RECT 10.465 0.905 11.155 1.135 ;
      RECT 12.305 0.905 12.995 1.135 ;
      RECT 13.225 0.905 13.915 1.135 ;
      RECT 15.065 0.905 15.755 1.135 ;
      RECT 15.985 0.905 16.675 1.135 ;
      RECT 17.825 0.905 18.515 1.135 ;
      RECT 18.745 0.905 19.435 1.135 ;
      RECT 20.585 0.905 21.275 1.135 ;
      RECT 21.505 0.905 22.195 1.135 ;
      RECT 23.345 0.905 24.035 1.135 ;
      RECT 26.565 0.905 27.255 1.135 ;
      RECT 27.485 0.905 27.715 1.415 ;
      RECT 28.865 0.905 29.555 1.135 ;
      RECT 30.245 0.905 30.935 1.135 ;
      RECT 31.165 0.905 31.855 1.135 ;
      RECT 32.085 0.905 32.315 1.415 ;
      RECT 33.465 0.905 34.155 1.135 ;
      RECT 35.305 0.905 35.995 1.135 ;
      RECT 4.945 1.135 5.175 1.165 ;
      RECT 10.465 1.135 10.695 1.165 ;
      RECT 12.305 1.135 12.535 1.165 ;
      RECT 27.025 1.135 27.255 1.165 ;
      RECT 30.705 1.135 30.935 1.165 ;
      RECT 0.805 1.255 1.035 1.925 ;
      RECT 24.725 1.255 24.955 1.415 ;
      RECT 25.645 1.255 25.875 1.415 ;
      RECT 28.405 1.255 28.635 1.415 ;
      RECT 33.005 1.255 33.235 1.415 ;
      RECT 3.565 1.415 3.795 2.155 ;
      RECT 4.485 1.415 4.715 2.155 ;
      RECT 5.865 1.415 6.555 1.645 ;
      RECT 7.245 1.415 7.935 1.645 ;
      RECT 8.165 1.415 8.395 1.925 ;
      RECT 10.925 1.415 11.155 1.925 ;
      RECT 11.385 1.415 12.075 1.645 ;
      RECT 13.685 1.415 13.915 1.925 ;
      RECT 14.145 1.415 14.835 1.645 ;
      RECT 15.065 1.415 16.675 1.645 ;
      RECT 16.905 1.415 17.595 1.645 ;
      RECT 17.825 1.415 19.435 1.645 ;
      RECT 19.665 1.415 20.355 1.645 ;
      RECT 21.965 1.415 22.655 1.645 ;
      RECT 22.885 1.415 23.115 1.925 ;
      RECT 23.805 1.415 24.955 1.645 ;
      RECT 25.185 1.415 25.875 1.645 ;
      RECT 26.565 1.415 27.715 1.645 ;
      RECT 27.945 1.415 28.635 1.645 ;
      RECT 29.325 1.415 29.555 2.665 ;
      RECT 30.245 1.415 30.475 1.925 ;
      RECT 30.705 1.415 32.315 1.645 ;
      RECT 32.545 1.415 33.235 1.645 ;
      RECT 34.845 1.415 35.535 1.645 ;
      RECT 35.765 1.415 35.995 1.925 ;
      RECT 5.865 1.645 6.095 1.925 ;
      RECT 7.245 1.645 7.475 2.665 ;
      RECT 11.845 1.645 12.075 2.155 ;
      RECT 14.605 1.645 14.835 2.155 ;
      RECT 16.445 1.645 16.675 2.155 ;
      RECT 17.365 1.645 17.595 2.155 ;
      RECT 19.205 1.645 19.435 2.155 ;
      RECT 20.125 1.645 20.355 2.155 ;
      RECT 21.965 1.645 22.195 2.155 ;
      RECT 23.805 1.645 24.035 2.155 ;
      RECT 25.185 1.645 25.415 1.925 ;
      RECT 26.565 1.645 26.795 2.155 ;
      RECT 27.945 1.645 28.175 1.925 ;
      RECT 32.545 1.645 32.775 1.925 ;
      RECT 34.845 1.645 35.075 2.155 ;
      RECT 0.805 1.925 2.875 2.155 ;
      RECT 5.405 1.925 6.095 2.155 ;
      RECT 6.325 1.925 6.555 2.665 ;
      RECT 7.705 1.925 8.395 2.155 ;
      RECT 9.085 1.925 11.615 2.155 ;
      RECT 13.685 1.925 14.375 2.155 ;
      RECT 22.425 1.925 23.115 2.155 ;
      RECT 24.725 1.925 25.415 2.155 ;
      RECT 25.645 1.925 25.875 2.665 ;
      RECT 27.485 1.925 28.175 2.155 ;
      RECT 28.405 1.925 28.635 2.665 ;
      RECT 29.785 1.925 32.775 2.155 ;
      RECT 33.005 1.925 33.235 2.665 ;
      RECT 35.305 1.925 35.995 2.155 ;
      RECT 2.645 2.155 2.875 2.665 ;
      RECT 5.405 2.155 5.635 2.665 ;
      RECT 9.085 2.155 9.315 2.665 ;
      RECT 24.725 2.155 24.955 2.665 ;
      RECT 27.485 2.155 27.715 2.665 ;
      RECT 32.085 2.155 32.315 2.435 ;
      RECT 0.345 2.435 2.415 2.665 ;
      RECT 3.105 2.435 3.795 2.665 ;
      RECT 4.485 2.435 5.175 2.665 ;
      RECT 5.865 2.435 6.095 3.315 ;
      RECT 6.785 2.435 7.015 3.315 ;
      RECT 8.165 2.435 8.855 2.665 ;
      RECT 9.545 2.435 10.235 2.665 ;
      RECT 12.765 2.435 13.455 2.665 ;
      RECT 15.065 2.435 15.755 2.665 ;
      RECT 15.985 2.435 16.675 2.665 ;
      RECT 17.825 2.435 18.515 2.665 ;
      RECT 18.745 2.435 19.435 2.665 ;
      RECT 20.125 2.435 20.815 2.665 ;
      RECT 21.045 2.435 22.195 2.665 ;
      RECT 22.885 2.435 23.575 2.665 ;
      RECT 24.265 2.435 24.495 3.175 ;
      RECT 25.185 2.435 25.415 3.010 ;
      RECT 26.105 2.435 26.335 3.175 ;
      RECT 27.025 2.435 27.255 3.315 ;
      RECT 27.945 2.435 28.175 3.315 ;
      RECT 28.865 2.435 29.095 3.175 ;
      RECT 31.165 2.435 31.855 2.665 ;
      RECT 32.545 2.435 32.775 3.175 ;
      RECT 33.465 2.435 34.155 2.665 ;
      RECT 36.225 2.435 36.455 3.175 ;
      RECT 4.025 2.640 4.255 3.935 ;
      RECT 7.705 2.640 7.935 3.935 ;
      RECT 14.145 2.640 14.375 3.935 ;
      RECT 16.905 2.640 17.135 3.935 ;
      RECT 19.665 2.640 19.895 3.935 ;
      RECT 22.425 2.640 22.655 3.935 ;
      RECT 34.385 2.640 34.615 3.935 ;
      RECT 35.305 2.640 35.535 3.010 ;
      RECT 2.185 2.665 2.415 3.175 ;
      RECT 3.105 2.665 3.335 3.010 ;
      RECT 4.945 2.665 5.175 3.315 ;
      RECT 8.625 2.665 8.855 3.010 ;
      RECT 9.545 2.665 9.775 3.010 ;
      RECT 13.225 2.665 13.455 3.010 ;
      RECT 15.065 2.665 15.295 3.010 ;
      RECT 15.985 2.665 16.215 3.010 ;
      RECT 17.825 2.665 18.055 3.010 ;
      RECT 18.745 2.665 18.975 3.010 ;
      RECT 20.585 2.665 20.815 3.010 ;
      RECT 21.505 2.665 21.735 3.010 ;
      RECT 21.965 2.665 22.195 3.175 ;
      RECT 23.345 2.665 23.575 2.945 ;
      RECT 31.625 2.665 31.855 3.010 ;
      RECT 33.465 2.665 33.695 3.010 ;
      RECT 10.465 2.745 10.695 2.945 ;
      RECT 11.385 2.745 11.615 3.935 ;
      RECT 12.305 2.745 12.535 2.945 ;
      RECT 29.785 2.745 30.015 3.935 ;
      RECT 30.705 2.745 30.935 2.945 ;
      RECT 10.005 2.945 10.695 3.175 ;
      RECT 12.305 2.945 12.995 3.175 ;
      RECT 22.885 2.945 23.115 3.455 ;
      RECT 23.345 2.945 24.035 3.175 ;
      RECT 30.705 2.945 31.395 3.175 ;
      RECT 10.465 3.175 10.695 3.485 ;
      RECT 12.305 3.175 12.535 3.485 ;
      RECT 23.805 3.175 24.035 3.455 ;
      RECT 30.705 3.175 30.935 3.485 ;
      RECT 20.585 3.455 22.195 3.685 ;
      RECT 22.885 3.455 23.575 3.685 ;
      RECT 23.805 3.455 26.795 3.685 ;
      RECT 0.000 3.935 37.060 4.225 ;
    LAYER met1 ;
      RECT 2.155 0.335 2.445 1.695 ;
      RECT 3.075 0.335 3.365 0.365 ;
      RECT 3.535 0.335 3.825 0.365 ;
      RECT 4.915 0.335 5.205 0.365 ;
      RECT 5.375 0.335 5.665 0.365 ;
      RECT 6.295 0.335 6.585 0.365 ;
      RECT 6.755 0.335 7.045 0.365 ;
      RECT 10.435 0.335 10.725 0.365 ;
      RECT 10.895 0.335 11.185 0.365 ;
      RECT 13.195 0.335 13.485 0.365 ;
      RECT 13.655 0.335 13.945 0.365 ;
      RECT 14.575 0.335 14.865 0.365 ;
      RECT 15.035 0.335 15.325 0.365 ;
      RECT 15.955 0.335 16.245 0.365 ;
      RECT 16.415 0.335 16.705 0.365 ;
      RECT 17.335 0.335 17.625 0.365 ;
      RECT 17.795 0.335 18.085 0.365 ;
      RECT 18.715 0.335 19.005 0.365 ;
      RECT 19.175 0.335 19.465 0.365 ;
      RECT 20.095 0.335 20.385 0.365 ;
      RECT 20.555 0.335 20.845 0.365 ;
      RECT 26.075 0.335 26.365 0.365 ;
      RECT 26.535 0.335 26.825 0.365 ;
      RECT 27.455 0.335 27.745 0.365 ;
      RECT 27.915 0.335 28.205 0.365 ;
      RECT 28.375 0.335 28.665 0.365 ;
      RECT 28.835 0.335 29.125 0.365 ;
      RECT 34.355 0.335 34.645 0.365 ;
      RECT 34.815 0.335 35.105 0.365 ;
      RECT 5.835 0.345 6.125 3.225 ;
      RECT 25.155 0.345 25.445 0.365 ;
      RECT 32.515 0.345 32.805 3.235 ;
      RECT 3.075 0.365 3.825 0.655 ;
      RECT 4.915 0.365 5.665 0.655 ;
      RECT 6.295 0.365 7.045 0.655 ;
      RECT 10.435 0.365 11.185 0.655 ;
      RECT 13.195 0.365 13.945 0.655 ;
      RECT 14.575 0.365 15.325 0.655 ;
      RECT 15.955 0.365 16.705 0.655 ;
      RECT 17.335 0.365 18.085 0.655 ;
      RECT 18.715 0.365 19.465 0.655 ;
      RECT 20.095 0.365 20.845 0.655 ;
      RECT 22.855 0.365 25.445 0.655 ;
      RECT 26.075 0.365 26.825 0.655 ;
      RECT 27.455 0.365 28.205 0.655 ;
      RECT 28.375 0.365 29.125 0.655 ;
      RECT 34.355 0.365 35.105 0.655 ;
      RECT 3.075 0.655 3.365 0.685 ;
      RECT 3.535 0.655 3.825 2.205 ;
      RECT 4.915 0.655 5.205 0.875 ;
      RECT 5.375 0.655 5.665 0.685 ;
      RECT 6.295 0.655 6.585 1.695 ;
      RECT 6.755 0.655 7.045 0.685 ;
      RECT 10.435 0.655 10.725 0.875 ;
      RECT 10.895 0.655 11.185 0.685 ;
      RECT 13.195 0.655 13.485 0.875 ;
      RECT 13.655 0.655 13.945 0.685 ;
      RECT 14.575 0.655 14.865 1.385 ;
      RECT 15.035 0.655 15.325 0.685 ;
      RECT 15.955 0.655 16.245 0.875 ;
      RECT 16.415 0.655 16.705 0.685 ;
      RECT 17.335 0.655 17.625 1.385 ;
      RECT 17.795 0.655 18.085 0.685 ;
      RECT 18.715 0.655 19.005 0.875 ;
      RECT 19.175 0.655 19.465 0.685 ;
      RECT 20.095 0.655 20.385 1.385 ;
      RECT 20.555 0.655 20.845 0.685 ;
      RECT 22.855 0.655 23.145 1.385 ;
      RECT 25.155 0.655 25.445 2.715 ;
      RECT 26.075 0.655 26.365 3.225 ;
      RECT 26.535 0.655 26.825 0.685 ;
      RECT 27.455 0.655 27.745 1.695 ;
      RECT 27.915 0.655 28.205 0.685 ;
      RECT 28.375 0.655 28.665 2.715 ;
      RECT 28.835 0.655 29.125 0.685 ;
      RECT 34.355 0.655 34.645 0.685 ;
      RECT 34.815 0.655 35.105 1.385 ;
      RECT 1.695 0.845 1.985 3.425 ;
      RECT 3.995 0.845 4.285 3.425 ;
      RECT 7.215 0.845 7.505 0.875 ;
      RECT 7.675 0.845 7.965 0.875 ;
      RECT 9.515 0.845 9.805 0.875 ;
      RECT 9.975 0.845 10.265 0.875 ;
      RECT 12.275 0.845 12.565 0.875 ;
      RECT 33.435 0.845 33.725 0.875 ;
      RECT 33.895 0.845 34.185 0.875 ;
      RECT 35.275 0.845 35.565 0.875 ;
      RECT 35.735 0.845 36.025 0.875 ;
      RECT 36.195 0.845 36.485 3.225 ;
      RECT 0.315 0.855 0.605 2.405 ;
      RECT 1.235 0.855 1.525 1.895 ;
      RECT 2.615 0.855 2.905 0.875 ;
      RECT 3.075 0.855 3.365 0.875 ;
      RECT 4.455 0.855 4.745 0.875 ;
      RECT 5.375 0.855 5.665 1.705 ;
      RECT 6.755 0.855 7.045 2.715 ;
      RECT 8.595 0.855 8.885 0.875 ;
      RECT 9.055 0.855 9.345 0.875 ;
      RECT 10.895 0.855 11.185 0.875 ;
      RECT 12.735 0.855 13.025 0.875 ;
      RECT 13.655 0.855 13.945 0.875 ;
      RECT 15.035 0.855 15.325 0.875 ;
      RECT 15.495 0.855 15.785 0.875 ;
      RECT 16.415 0.855 16.705 0.875 ;
      RECT 17.795 0.855 18.085 0.875 ;
      RECT 18.255 0.855 18.545 0.875 ;
      RECT 19.175 0.855 19.465 0.875 ;
      RECT 20.555 0.855 20.845 0.875 ;
      RECT 21.015 0.855 21.305 0.875 ;
      RECT 21.475 0.855 21.765 0.875 ;
      RECT 21.935 0.855 22.225 0.875 ;
      RECT 23.315 0.855 23.605 0.875 ;
      RECT 23.775 0.855 24.065 0.875 ;
      RECT 24.235 0.855 24.525 3.225 ;
      RECT 26.535 0.855 26.825 0.875 ;
      RECT 26.995 0.855 27.285 0.875 ;
      RECT 27.915 0.855 28.205 3.225 ;
      RECT 28.835 0.855 29.125 0.875 ;
      RECT 29.295 0.855 29.585 0.875 ;
      RECT 30.215 0.855 30.505 0.875 ;
      RECT 30.675 0.855 30.965 0.875 ;
      RECT 31.135 0.855 31.425 0.875 ;
      RECT 31.595 0.855 31.885 0.875 ;
      RECT 32.055 0.855 32.345 2.725 ;
      RECT 2.615 0.875 3.365 1.165 ;
      RECT 4.455 0.875 5.205 1.165 ;
      RECT 7.215 0.875 7.965 1.165 ;
      RECT 8.595 0.875 9.345 1.165 ;
      RECT 9.515 0.875 10.265 1.165 ;
      RECT 10.435 0.875 11.185 1.165 ;
      RECT 12.275 0.875 13.025 1.165 ;
      RECT 13.195 0.875 13.945 1.165 ;
      RECT 15.035 0.875 15.785 1.165 ;
      RECT 15.955 0.875 16.705 1.165 ;
      RECT 17.795 0.875 18.545 1.165 ;
      RECT 18.715 0.875 19.465 1.165 ;
      RECT 20.555 0.875 21.305 1.165 ;
      RECT 21.475 0.875 22.225 1.165 ;
      RECT 23.315 0.875 24.065 1.165 ;
      RECT 26.535 0.875 27.285 1.165 ;
      RECT 28.835 0.875 29.585 1.165 ;
      RECT 30.215 0.875 30.965 1.165 ;
      RECT 31.135 0.875 31.885 1.165 ;
      RECT 33.435 0.875 34.185 1.165 ;
      RECT 35.275 0.875 36.025 1.165 ;
      RECT 2.615 1.165 2.905 1.185 ;
      RECT 3.075 1.165 3.365 2.405 ;
      RECT 4.455 1.165 4.745 1.185 ;
      RECT 4.915 1.165 5.205 2.405 ;
      RECT 7.215 1.165 7.505 1.385 ;
      RECT 7.675 1.165 7.965 1.195 ;
      RECT 8.595 1.165 8.885 2.405 ;
      RECT 9.055 1.165 9.345 1.185 ;
      RECT 9.515 1.165 9.805 2.405 ;
      RECT 9.975 1.165 10.265 1.195 ;
      RECT 10.435 1.165 10.725 1.895 ;
      RECT 10.895 1.165 11.185 1.185 ;
      RECT 12.275 1.165 12.565 2.915 ;
      RECT 12.735 1.165 13.025 1.185 ;
      RECT 13.195 1.165 13.485 2.405 ;
      RECT 13.655 1.165 13.945 1.185 ;
      RECT 15.035 1.165 15.325 1.385 ;
      RECT 15.495 1.165 15.785 1.185 ;
      RECT 15.955 1.165 16.245 2.405 ;
      RECT 16.415 1.165 16.705 1.185 ;
      RECT 17.795 1.165 18.085 1.385 ;
      RECT 18.255 1.165 18.545 1.185 ;
      RECT 18.715 1.165 19.005 2.405 ;
      RECT 19.175 1.165 19.465 1.185 ;
      RECT 20.555 1.165 20.845 1.895 ;
      RECT 21.015 1.165 21.305 1.185 ;
      RECT 21.475 1.165 21.765 2.405 ;
      RECT 21.935 1.165 22.225 1.185 ;
      RECT 23.315 1.165 23.605 2.405 ;
      RECT 23.775 1.165 24.065 1.185 ;
      RECT 26.535 1.165 26.825 1.185 ;
      RECT 26.995 1.165 27.285 3.235 ;
      RECT 28.835 1.165 29.125 3.225 ;
      RECT 29.295 1.165 29.585 1.185 ;
      RECT 30.215 1.165 30.505 1.185 ;
      RECT 30.675 1.165 30.965 2.915 ;
      RECT 31.135 1.165 31.425 1.185 ;
      RECT 31.595 1.165 31.885 1.385 ;
      RECT 33.435 1.165 33.725 1.895 ;
      RECT 33.895 1.165 34.185 1.195 ;
      RECT 35.275 1.165 35.565 1.195 ;
      RECT 35.735 1.165 36.025 1.195 ;
      RECT 4.455 1.355 4.745 2.215 ;
      RECT 11.815 1.355 12.105 1.385 ;
      RECT 31.135 1.355 31.425 1.385 ;
      RECT 32.975 1.355 33.265 2.715 ;
      RECT 7.675 1.365 7.965 1.385 ;
      RECT 11.355 1.365 11.645 1.385 ;
      RECT 14.115 1.365 14.405 1.385 ;
      RECT 15.495 1.365 15.785 1.385 ;
      RECT 16.875 1.365 17.165 1.385 ;
      RECT 18.255 1.365 18.545 1.385 ;
      RECT 19.635 1.365 19.925 1.385 ;
      RECT 21.935 1.365 22.225 1.385 ;
      RECT 22.395 1.365 22.685 1.385 ;
      RECT 23.775 1.365 24.065 2.915 ;
      RECT 26.535 1.365 26.825 3.425 ;
      RECT 35.275 1.365 35.565 1.385 ;
      RECT 7.215 1.385 7.965 1.675 ;
      RECT 11.355 1.385 12.105 1.675 ;
      RECT 14.115 1.385 14.865 1.675 ;
      RECT 15.035 1.385 15.785 1.675 ;
      RECT 16.875 1.385 17.625 1.675 ;
      RECT 17.795 1.385 18.545 1.675 ;
      RECT 19.635 1.385 20.385 1.675 ;
      RECT 21.935 1.385 23.145 1.675 ;
      RECT 31.135 1.385 31.885 1.675 ;
      RECT 34.815 1.385 35.565 1.675 ;
      RECT 7.215 1.675 7.505 1.695 ;
      RECT 7.675 1.675 7.965 1.695 ;
      RECT 11.355 1.675 11.645 1.695 ;
      RECT 11.815 1.675 12.105 1.705 ;
      RECT 14.115 1.675 14.405 1.695 ;
      RECT 14.575 1.675 14.865 1.695 ;
      RECT 15.035 1.675 15.325 2.405 ;
      RECT 15.495 1.675 15.785 1.695 ;
      RECT 16.875 1.675 17.165 1.695 ;
      RECT 17.335 1.675 17.625 1.695 ;
      RECT 17.795 1.675 18.085 2.405 ;
      RECT 18.255 1.675 18.545 1.695 ;
      RECT 19.635 1.675 19.925 1.695 ;
      RECT 20.095 1.675 20.385 1.695 ;
      RECT 21.935 1.675 22.225 1.695 ;
      RECT 22.395 1.675 22.685 1.695 ;
      RECT 31.135 1.675 31.425 1.705 ;
      RECT 31.595 1.675 31.885 2.405 ;
      RECT 34.815 1.675 35.105 1.695 ;
      RECT 35.275 1.675 35.565 1.695 ;
      RECT 0.775 1.865 1.065 1.895 ;
      RECT 2.155 1.865 2.445 3.225 ;
      RECT 6.295 1.865 6.585 3.235 ;
      RECT 8.135 1.865 8.425 1.895 ;
      RECT 9.975 1.865 10.265 1.895 ;
      RECT 13.655 1.865 13.945 1.895 ;
      RECT 14.115 1.865 14.405 1.895 ;
      RECT 21.015 1.865 21.305 1.895 ;
      RECT 30.215 1.865 30.505 1.895 ;
      RECT 33.895 1.865 34.185 1.895 ;
      RECT 2.615 1.875 2.905 2.915 ;
      RECT 5.375 1.875 5.665 2.915 ;
      RECT 7.215 1.875 7.505 2.915 ;
      RECT 7.675 1.875 7.965 1.895 ;
      RECT 9.055 1.875 9.345 2.915 ;
      RECT 10.895 1.875 11.185 1.895 ;
      RECT 11.355 1.875 11.645 1.895 ;
      RECT 22.395 1.875 22.685 1.895 ;
      RECT 22.855 1.875 23.145 1.895 ;
      RECT 24.695 1.875 24.985 3.235 ;
      RECT 25.615 1.875 25.905 3.235 ;
      RECT 27.455 1.875 27.745 3.425 ;
      RECT 29.295 1.875 29.585 2.405 ;
      RECT 29.755 1.875 30.045 1.895 ;
      RECT 35.275 1.875 35.565 1.895 ;
      RECT 35.735 1.875 36.025 1.895 ;
      RECT 0.775 1.895 1.525 2.185 ;
      RECT 7.675 1.895 8.425 2.185 ;
      RECT 9.975 1.895 10.725 2.185 ;
      RECT 10.895 1.895 11.645 2.185 ;
      RECT 13.655 1.895 14.405 2.185 ;
      RECT 20.555 1.895 21.305 2.185 ;
      RECT 21.935 1.895 23.145 2.185 ;
      RECT 29.755 1.895 30.505 2.185 ;
      RECT 33.435 1.895 34.185 2.185 ;
      RECT 35.275 1.895 36.025 2.185 ;
      RECT 0.775 2.185 1.065 2.215 ;
      RECT 1.235 2.185 1.525 2.215 ;
      RECT 7.675 2.185 7.965 2.205 ;
      RECT 8.135 2.185 8.425 2.215 ;
      RECT 9.975 2.185 10.265 2.215 ;
      RECT 10.435 2.185 10.725 2.915 ;
      RECT 10.895 2.185 11.185 3.425 ;
      RECT 11.355 2.185 11.645 2.205 ;
      RECT 13.655 2.185 13.945 2.915 ;
      RECT 14.115 2.185 14.405 2.215 ;
      RECT 20.555 2.185 20.845 2.405 ;
      RECT 21.015 2.185 21.305 2.215 ;
      RECT 21.935 2.185 22.225 3.225 ;
      RECT 22.395 2.185 22.685 2.205 ;
      RECT 22.855 2.185 23.145 2.205 ;
      RECT 29.755 2.185 30.045 2.205 ;
      RECT 30.215 2.185 30.505 2.215 ;
      RECT 33.435 2.185 33.725 2.405 ;
      RECT 33.895 2.185 34.185 2.215 ;
      RECT 35.275 2.185 35.565 2.205 ;
      RECT 35.735 2.185 36.025 2.405 ;
      RECT 29.755 2.375 30.045 2.405 ;
      RECT 35.275 2.375 35.565 2.405 ;
      RECT 0.775 2.385 1.065 2.405 ;
      RECT 3.535 2.385 3.825 2.405 ;
      RECT 4.455 2.385 4.745 2.405 ;
      RECT 8.135 2.385 8.425 2.405 ;
      RECT 9.975 2.385 10.265 2.405 ;
      RECT 12.735 2.385 13.025 2.405 ;
      RECT 15.495 2.385 15.785 2.405 ;
      RECT 16.415 2.385 16.705 2.405 ;
      RECT 18.255 2.385 18.545 2.405 ;
      RECT 19.175 2.385 19.465 2.405 ;
      RECT 20.095 2.385 20.385 2.405 ;
      RECT 21.015 2.385 21.305 2.405 ;
      RECT 22.855 2.385 23.145 2.405 ;
      RECT 31.135 2.385 31.425 2.405 ;
      RECT 33.895 2.385 34.185 2.405 ;
      RECT 0.315 2.405 1.065 2.695 ;
      RECT 3.075 2.405 3.825 2.695 ;
      RECT 4.455 2.405 5.205 2.695 ;
      RECT 8.135 2.405 8.885 2.695 ;
      RECT 9.515 2.405 10.265 2.695 ;
      RECT 12.735 2.405 13.485 2.695 ;
      RECT 15.035 2.405 15.785 2.695 ;
      RECT 15.955 2.405 16.705 2.695 ;
      RECT 17.795 2.405 18.545 2.695 ;
      RECT 18.715 2.405 19.465 2.695 ;
      RECT 20.095 2.405 20.845 2.695 ;
      RECT 21.015 2.405 21.765 2.695 ;
      RECT 22.855 2.405 23.605 2.695 ;
      RECT 29.295 2.405 30.045 2.695 ;
      RECT 31.135 2.405 31.885 2.695 ;
      RECT 33.435 2.405 34.185 2.695 ;
      RECT 35.275 2.405 36.025 2.695 ;
      RECT 0.315 2.695 0.605 2.715 ;
      RECT 0.775 2.695 1.065 2.715 ;
      RECT 3.075 2.695 3.365 2.715 ;
      RECT 3.535 2.695 3.825 2.715 ;
      RECT 4.455 2.695 4.745 2.715 ;
      RECT 4.915 2.695 5.205 2.715 ;
      RECT 8.135 2.695 8.425 2.715 ;
      RECT 8.595 2.695 8.885 2.715 ;
      RECT 9.515 2.695 9.805 2.715 ;
      RECT 9.975 2.695 10.265 2.715 ;
      RECT 12.735 2.695 13.025 2.715 ;
      RECT 13.195 2.695 13.485 2.715 ;
      RECT 15.035 2.695 15.325 2.715 ;
      RECT 15.495 2.695 15.785 2.715 ;
      RECT 15.955 2.695 16.245 2.715 ;
      RECT 16.415 2.695 16.705 2.715 ;
      RECT 17.795 2.695 18.085 2.715 ;
      RECT 18.255 2.695 18.545 2.715 ;
      RECT 18.715 2.695 19.005 2.715 ;
      RECT 19.175 2.695 19.465 2.715 ;
      RECT 20.095 2.695 20.385 2.715 ;
      RECT 20.555 2.695 20.845 2.715 ;
      RECT 21.015 2.695 21.305 2.715 ;
      RECT 21.475 2.695 21.765 3.745 ;
      RECT 22.855 2.695 23.145 2.715 ;
      RECT 23.315 2.695 23.605 2.715 ;
      RECT 29.295 2.695 29.585 2.725 ;
      RECT 29.755 2.695 30.045 2.725 ;
      RECT 31.135 2.695 31.425 2.715 ;
      RECT 31.595 2.695 31.885 2.715 ;
      RECT 33.435 2.695 33.725 2.715 ;
      RECT 33.895 2.695 34.185 2.715 ;
      RECT 35.275 2.695 35.565 2.725 ;
      RECT 35.735 2.695 36.025 2.725 ;
      RECT 3.075 2.885 3.365 2.915 ;
      RECT 4.915 2.885 5.205 2.915 ;
      RECT 9.515 2.885 9.805 2.915 ;
      RECT 14.115 2.885 14.405 2.915 ;
      RECT 25.155 2.885 25.445 3.425 ;
      RECT 9.975 2.895 10.265 2.915 ;
      RECT 12.735 2.895 13.025 2.915 ;
      RECT 22.855 2.895 23.145 3.425 ;
      RECT 31.135 2.895 31.425 2.915 ;
      RECT 2.615 2.915 3.365 3.205 ;
      RECT 4.915 2.915 5.665 3.205 ;
      RECT 6.755 2.915 7.505 3.205 ;
      RECT 9.055 2.915 9.805 3.205 ;
      RECT 9.975 2.915 10.725 3.205 ;
      RECT 12.275 2.915 13.025 3.205 ;
      RECT 13.655 2.915 14.405 3.205 ;
      RECT 23.315 2.915 24.065 3.205 ;
      RECT 30.675 2.915 31.425 3.205 ;
      RECT 2.615 3.205 2.905 3.235 ;
      RECT 3.075 3.205 3.365 3.235 ;
      RECT 4.915 3.205 5.205 3.235 ;
      RECT 5.375 3.205 5.665 3.235 ;
      RECT 6.755 3.205 7.045 3.425 ;
      RECT 9.055 3.205 9.345 3.235 ;
      RECT 9.515 3.205 9.805 3.235 ;
      RECT 9.975 3.205 10.265 3.225 ;
      RECT 10.435 3.205 10.725 3.225 ;
      RECT 12.275 3.205 12.565 3.225 ;
      RECT 12.735 3.205 13.025 3.225 ;
      RECT 13.655 3.205 13.945 3.235 ;
      RECT 14.115 3.205 14.405 3.235 ;
      RECT 23.315 3.205 23.605 3.735 ;
      RECT 23.775 3.205 24.065 3.425 ;
      RECT 30.675 3.205 30.965 3.235 ;
      RECT 31.135 3.205 31.425 3.225 ;
      RECT 2.155 3.395 2.445 3.425 ;
      RECT 11.355 3.395 11.645 3.425 ;
      RECT 21.015 3.395 21.305 3.425 ;
      RECT 27.915 3.395 28.205 3.425 ;
      RECT 20.555 3.405 20.845 3.425 ;
      RECT 21.935 3.405 22.225 3.425 ;
      RECT 26.075 3.405 26.365 3.425 ;
      RECT 1.695 3.425 2.445 3.715 ;
      RECT 3.995 3.425 7.045 3.715 ;
      RECT 10.895 3.425 11.645 3.715 ;
      RECT 20.555 3.425 21.305 3.715 ;
      RECT 21.935 3.425 23.145 3.715 ;
      RECT 23.775 3.425 25.445 3.715 ;
      RECT 26.075 3.425 26.825 3.715 ;
      RECT 27.455 3.425 28.205 3.715 ;
      RECT 1.695 3.715 1.985 3.745 ;
      RECT 2.155 3.715 2.445 3.745 ;
      RECT 10.895 3.715 11.185 3.745 ;
      RECT 11.355 3.715 11.645 3.745 ;
      RECT 20.555 3.715 20.845 3.735 ;
      RECT 21.015 3.715 21.305 3.745 ;
      RECT 21.935 3.715 22.225 3.735 ;
      RECT 22.855 3.715 23.145 3.735 ;
      RECT 26.075 3.715 26.365 3.735 ;
      RECT 26.535 3.715 26.825 3.735 ;
      RECT 27.455 3.715 27.745 3.745 ;
      RECT 27.915 3.715 28.205 3.745 ;
    LAYER met2 ;
      RECT 2.155 0.335 2.445 0.875 ;
      RECT 3.075 0.335 3.365 0.365 ;
      RECT 3.535 0.335 3.825 0.365 ;
      RECT 4.915 0.335 5.205 0.365 ;
      RECT 5.375 0.335 5.665 0.365 ;
      RECT 6.295 0.335 6.585 0.365 ;
      RECT 6.755 0.335 7.045 0.365 ;
      RECT 10.435 0.335 10.725 0.365 ;
      RECT 10.895 0.335 11.185 0.365 ;
      RECT 13.195 0.335 13.485 0.365 ;
      RECT 13.655 0.335 13.945 0.365 ;
      RECT 14.575 0.335 14.865 0.365 ;
      RECT 15.035 0.335 15.325 0.365 ;
      RECT 15.955 0.335 16.245 0.365 ;
      RECT 16.415 0.335 16.705 0.365 ;
      RECT 17.335 0.335 17.625 0.365 ;
      RECT 17.795 0.335 18.085 0.365 ;
      RECT 18.715 0.335 19.005 0.365 ;
      RECT 19.175 0.335 19.465 0.365 ;
      RECT 20.095 0.335 20.385 0.365 ;
      RECT 20.555 0.335 20.845 0.365 ;
      RECT 26.075 0.335 26.365 0.365 ;
      RECT 26.535 0.335 26.825 0.365 ;
      RECT 27.455 0.335 27.745 0.365 ;
      RECT 27.915 0.335 28.205 0.365 ;
      RECT 28.375 0.335 28.665 0.365 ;
      RECT 28.835 0.335 29.125 0.365 ;
      RECT 34.355 0.335 34.645 0.365 ;
      RECT 34.815 0.335 35.105 0.365 ;
      RECT 3.075 0.365 5.665 0.655 ;
      RECT 6.295 0.365 11.185 0.655 ;
      RECT 13.195 0.365 15.325 0.655 ;
      RECT 15.955 0.365 18.085 0.655 ;
      RECT 18.715 0.365 26.825 0.655 ;
      RECT 27.455 0.365 35.105 0.655 ;
      RECT 3.075 0.655 3.365 0.685 ;
      RECT 3.535 0.655 3.825 0.685 ;
      RECT 4.915 0.655 5.205 0.685 ;
      RECT 5.375 0.655 5.665 0.685 ;
      RECT 6.295 0.655 6.585 0.685 ;
      RECT 6.755 0.655 7.045 0.685 ;
      RECT 10.435 0.655 10.725 0.685 ;
      RECT 10.895 0.655 11.185 0.685 ;
      RECT 13.195 0.655 13.485 0.685 ;
      RECT 13.655 0.655 13.945 0.685 ;
      RECT 14.575 0.655 14.865 0.685 ;
      RECT 15.035 0.655 15.325 0.685 ;
      RECT 15.955 0.655 16.245 0.685 ;
      RECT 16.415 0.655 16.705 0.685 ;
      RECT 17.335 0.655 17.625 0.685 ;
      RECT 17.795 0.655 18.085 0.685 ;
      RECT 18.715 0.655 19.005 0.685 ;
      RECT 19.175 0.655 19.465 0.685 ;
      RECT 20.095 0.655 20.385 0.685 ;
      RECT 20.555 0.655 20.845 0.685 ;
      RECT 26.075 0.655 26.365 0.685 ;
      RECT 26.535 0.655 26.825 0.685 ;
      RECT 27.455 0.655 27.745 0.685 ;
      RECT 27.915 0.655 28.205 0.685 ;
      RECT 28.375 0.655 28.665 0.685 ;
      RECT 28.835 0.655 29.125 0.685 ;
      RECT 34.355 0.655 34.645 0.685 ;
      RECT 34.815 0.655 35.105 0.685 ;
      RECT 1.695 0.845 1.985 0.875 ;
      RECT 3.995 0.845 4.285 0.875 ;
      RECT 7.215 0.845 7.505 0.875 ;
      RECT 7.675 0.845 7.965 0.875 ;
      RECT 9.515 0.845 9.805 0.875 ;
      RECT 9.975 0.845 10.265 0.875 ;
      RECT 12.275 0.845 12.565 0.875 ;
      RECT 33.435 0.845 33.725 0.875 ;
      RECT 33.895 0.845 34.185 0.875 ;
      RECT 35.275 0.845 35.565 0.875 ;
      RECT 35.735 0.845 36.025 0.875 ;
      RECT 36.195 0.845 36.485 0.875 ;
      RECT 0.605 0.875 1.985 1.165 ;
      RECT 2.155 0.875 10.265 1.165 ;
      RECT 12.275 0.875 34.185 1.165 ;
      RECT 35.275 0.875 36.195 1.165 ;
      RECT 1.695 1.165 1.985 1.705 ;
      RECT 2.155 1.165 2.445 1.385 ;
      RECT 3.995 1.165 4.285 1.385 ;
      RECT 7.215 1.165 7.505 1.195 ;
      RECT 7.675 1.165 7.965 1.195 ;
      RECT 9.515 1.165 9.805 1.195 ;
      RECT 9.975 1.165 10.265 1.195 ;
      RECT 12.275 1.165 12.565 1.195 ;
      RECT 33.435 1.165 33.725 1.195 ;
      RECT 33.895 1.165 34.185 1.195 ;
      RECT 35.275 1.165 35.565 1.195 ;
      RECT 35.735 1.165 36.025 1.195 ;
      RECT 36.195 1.165 36.485 1.705 ;
      RECT 4.455 1.355 4.745 1.895 ;
      RECT 5.375 1.355 5.665 1.895 ;
      RECT 5.835 1.355 6.125 1.385 ;
      RECT 11.815 1.355 12.105 1.385 ;
      RECT 31.135 1.355 31.425 1.385 ;
      RECT 31.595 1.355 31.885 1.385 ;
      RECT 32.975 1.355 33.265 1.895 ;
      RECT 2.155 1.385 4.285 1.675 ;
      RECT 5.835 1.385 31.885 1.675 ;
      RECT 3.995 1.675 4.285 1.705 ;
      RECT 5.835 1.675 6.125 1.705 ;
      RECT 11.815 1.675 12.105 1.705 ;
      RECT 31.135 1.675 31.425 1.705 ;
      RECT 31.595 1.675 31.885 1.705 ;
      RECT 0.775 1.865 1.065 1.895 ;
      RECT 1.235 1.865 1.525 1.895 ;
      RECT 2.155 1.865 2.445 1.895 ;
      RECT 6.295 1.865 6.585 1.895 ;
      RECT 6.755 1.865 7.045 1.895 ;
      RECT 8.135 1.865 8.425 1.895 ;
      RECT 9.975 1.865 10.265 1.895 ;
      RECT 10.435 1.865 10.725 1.895 ;
      RECT 13.655 1.865 13.945 1.895 ;
      RECT 14.115 1.865 14.405 1.895 ;
      RECT 20.555 1.865 20.845 1.895 ;
      RECT 21.015 1.865 21.305 1.895 ;
      RECT 24.235 1.865 24.525 1.895 ;
      RECT 27.915 1.865 28.205 1.895 ;
      RECT 30.215 1.865 30.505 1.895 ;
      RECT 32.055 1.865 32.345 1.895 ;
      RECT 33.435 1.865 33.725 1.895 ;
      RECT 33.895 1.865 34.185 1.895 ;
      RECT 0.605 1.895 1.525 2.185 ;
      RECT 2.155 1.895 4.745 2.185 ;
      RECT 5.375 1.895 6.585 2.185 ;
      RECT 6.755 1.895 8.425 2.185 ;
      RECT 9.975 1.895 14.405 2.185 ;
      RECT 20.555 1.895 24.525 2.185 ;
      RECT 27.915 1.895 30.505 2.185 ;
      RECT 32.055 1.895 33.265 2.185 ;
      RECT 33.435 1.895 36.195 2.185 ;
      RECT 0.775 2.185 1.065 2.215 ;
      RECT 1.235 2.185 1.525 2.405 ;
      RECT 2.155 2.185 2.445 2.215 ;
      RECT 4.455 2.185 4.745 2.215 ;
      RECT 6.295 2.185 6.585 2.215 ;
      RECT 6.755 2.185 7.045 2.215 ;
      RECT 8.135 2.185 8.425 2.215 ;
      RECT 9.975 2.185 10.265 2.215 ;
      RECT 10.435 2.185 10.725 2.215 ;
      RECT 13.655 2.185 13.945 2.215 ;
      RECT 14.115 2.185 14.405 2.215 ;
      RECT 20.555 2.185 20.845 2.215 ;
      RECT 21.015 2.185 21.305 2.215 ;
      RECT 24.235 2.185 24.525 2.215 ;
      RECT 27.915 2.185 28.205 2.725 ;
      RECT 30.215 2.185 30.505 2.215 ;
      RECT 32.055 2.185 32.345 2.725 ;
      RECT 32.975 2.185 33.265 2.215 ;
      RECT 33.435 2.185 33.725 2.215 ;
      RECT 33.895 2.185 34.185 2.215 ;
      RECT 26.995 2.375 27.285 2.405 ;
      RECT 29.295 2.375 29.585 2.405 ;
      RECT 29.755 2.375 30.045 2.405 ;
      RECT 30.675 2.375 30.965 2.405 ;
      RECT 32.515 2.375 32.805 2.405 ;
      RECT 35.275 2.375 35.565 2.405 ;
      RECT 35.735 2.375 36.025 2.405 ;
      RECT 1.235 2.405 27.285 2.695 ;
      RECT 29.295 2.405 30.965 2.695 ;
      RECT 32.515 2.405 36.025 2.695 ;
      RECT 26.995 2.695 27.285 3.235 ;
      RECT 29.295 2.695 29.585 2.725 ;
      RECT 29.755 2.695 30.045 2.725 ;
      RECT 30.675 2.695 30.965 3.235 ;
      RECT 32.515 2.695 32.805 3.235 ;
      RECT 35.275 2.695 35.565 2.725 ;
      RECT 35.735 2.695 36.025 2.725 ;
      RECT 2.615 2.885 2.905 2.915 ;
      RECT 3.075 2.885 3.365 2.915 ;
      RECT 4.915 2.885 5.205 2.915 ;
      RECT 5.375 2.885 5.665 2.915 ;
      RECT 6.295 2.885 6.585 2.915 ;
      RECT 9.055 2.885 9.345 2.915 ;
      RECT 9.515 2.885 9.805 2.915 ;
      RECT 13.655 2.885 13.945 2.915 ;
      RECT 14.115 2.885 14.405 2.915 ;
      RECT 24.695 2.885 24.985 2.915 ;
      RECT 25.155 2.885 25.445 2.915 ;
      RECT 25.615 2.885 25.905 2.915 ;
      RECT 2.615 2.915 5.665 3.205 ;
      RECT 5.835 2.915 9.805 3.205 ;
      RECT 13.655 2.915 24.985 3.205 ;
      RECT 25.155 2.915 25.905 3.205 ;
      RECT 2.615 3.205 2.905 3.235 ;
      RECT 3.075 3.205 3.365 3.235 ;
      RECT 4.915 3.205 5.205 3.235 ;
      RECT 5.375 3.205 5.665 3.235 ;
      RECT 5.835 3.205 6.125 3.425 ;
      RECT 6.295 3.205 6.585 3.235 ;
      RECT 9.055 3.205 9.345 3.235 ;
      RECT 9.515 3.205 9.805 3.235 ;
      RECT 13.655 3.205 13.945 3.235 ;
      RECT 14.115 3.205 14.405 3.235 ;
      RECT 24.695 3.205 24.985 3.235 ;
      RECT 25.155 3.205 25.445 3.235 ;
      RECT 25.615 3.205 25.905 3.235 ;
      RECT 1.695 3.395 1.985 3.425 ;
      RECT 2.155 3.395 2.445 3.425 ;
      RECT 10.895 3.395 11.185 3.425 ;
      RECT 11.355 3.395 11.645 3.425 ;
      RECT 21.015 3.395 21.305 3.425 ;
      RECT 21.475 3.395 21.765 3.425 ;
      RECT 27.455 3.395 27.745 3.425 ;
      RECT 27.915 3.395 28.205 3.425 ;
      RECT 1.695 3.425 6.125 3.715 ;
      RECT 10.895 3.425 21.305 3.715 ;
      RECT 21.475 3.425 28.205 3.715 ;
      RECT 1.695 3.715 1.985 3.745 ;
      RECT 2.155 3.715 2.445 3.745 ;
      RECT 10.895 3.715 11.185 3.745 ;
      RECT 11.355 3.715 11.645 3.745 ;
      RECT 21.015 3.715 21.305 3.745 ;
      RECT 21.475 3.715 21.765 3.745 ;
      RECT 27.455 3.715 27.745 3.745 ;
      RECT 27.915 3.715 28.205 3.745 ;
  END
END rudet_sl__detff_monitor

END LIBRARY
