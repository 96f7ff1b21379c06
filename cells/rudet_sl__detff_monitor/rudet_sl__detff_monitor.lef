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
      RECT 27.945 0.395 28.175 1.165 ;
      RECT 31.625 0.395 31.855 1.135 ;
      RECT 32.545 0.395 32.775 1.135 ;
      RECT 0.345 0.425 0.575 1.645 ;
      RECT 1.265 0.425 1.495 1.645 ;
      RECT 2.185 0.425 2.415 0.905 ;
      RECT 4.945 0.425 5.175 0.905 ;
      RECT 6.785 0.425 7.015 0.905 ;
      RECT 10.465 0.425 10.695 0.905 ;
      RECT 12.305 0.425 12.535 0.905 ;
      RECT 27.025 0.425 27.255 0.905 ;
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
      RECT 24.265 0.730 24.495 0.905 ;
      RECT 26.105 0.730 26.335 1.645 ;
      RECT 28.865 0.730 29.095 0.905 ;
      RECT 33.465 0.730 33.695 0.905 ;
      RECT 35.305 0.730 35.535 0.905 ;
      RECT 2.185 0.905 2.875 1.135 ;
      RECT 3.105 0.905 3.795 1.135 ;
      RECT 4.485 0.905 5.175 1.135 ;
      RECT 5.405 0.905 5.635 1.415 ;
      RECT 6.785 0.905 7.475 1.135 ;
      RECT 8.165 0.905 8.855 1.135 ;
      RECT 10.465 0.905 11.155 1.135 ;
      RECT 12.305 0.905 12.995 1.135 ;
      RECT 13.225 0.905 13.915 1.135 ;
      RECT 15.065 0.905 15.755 1.415 ;
      RECT 15.985 0.905 16.675 1.135 ;
      RECT 17.825 0.905 18.515 1.415 ;
      RECT 18.745 0.905 19.435 1.135 ;
      RECT 20.125 0.905 20.815 1.135 ;
      RECT 21.045 0.905 21.275 1.415 ;
      RECT 21.505 0.905 22.195 1.135 ;
      RECT 22.885 0.905 23.575 1.135 ;
      RECT 23.805 0.905 24.495 1.135 ;
      RECT 26.565 0.905 27.255 1.135 ;
      RECT 27.485 0.905 27.715 1.645 ;
      RECT 28.865 0.905 29.555 1.135 ;
      RECT 30.705 0.905 31.395 1.415 ;
      RECT 32.085 0.905 32.315 1.415 ;
      RECT 33.465 0.905 34.155 1.135 ;
      RECT 35.305 0.905 35.995 1.135 ;
      RECT 2.185 1.135 2.415 1.165 ;
      RECT 4.945 1.135 5.175 1.165 ;
      RECT 6.785 1.135 7.015 1.165 ;
      RECT 10.465 1.135 10.695 1.165 ;
      RECT 12.305 1.135 12.535 1.165 ;
      RECT 23.345 1.135 23.575 1.925 ;
      RECT 27.025 1.135 27.255 1.165 ;
      RECT 0.805 1.255 1.035 1.925 ;
      RECT 1.725 1.255 1.955 1.415 ;
      RECT 6.325 1.255 6.555 1.645 ;
      RECT 24.725 1.255 24.955 1.415 ;
      RECT 25.645 1.255 25.875 1.415 ;
      RECT 28.405 1.255 28.635 1.415 ;
      RECT 33.005 1.255 33.235 1.415 ;
      RECT 1.725 1.415 2.415 1.645 ;
      RECT 3.565 1.415 3.795 2.665 ;
      RECT 4.485 1.415 4.715 1.925 ;
      RECT 5.405 1.415 6.095 1.645 ;
      RECT 7.245 1.415 7.935 1.645 ;
      RECT 8.165 1.415 8.395 1.925 ;
      RECT 10.925 1.415 11.155 1.925 ;
      RECT 11.385 1.415 12.075 1.645 ;
      RECT 13.685 1.415 13.915 1.925 ;
      RECT 14.145 1.415 14.835 1.645 ;
      RECT 15.065 1.415 16.675 1.645 ;
      RECT 16.905 1.415 17.595 1.645 ;
      RECT 17.825 1.415 19.435 1.645 ;
      RECT 20.125 1.415 20.355 1.925 ;
      RECT 21.045 1.415 22.195 1.645 ;
      RECT 22.425 1.415 23.115 2.155 ;
      RECT 24.265 1.415 24.955 1.645 ;
      RECT 25.185 1.415 25.875 1.645 ;
      RECT 27.945 1.415 28.635 1.645 ;
      RECT 29.325 1.415 29.555 1.925 ;
      RECT 29.785 1.415 30.475 1.645 ;
      RECT 30.705 1.415 32.315 1.645 ;
      RECT 32.545 1.415 33.235 1.645 ;
      RECT 34.845 1.415 35.075 1.925 ;
      RECT 35.765 1.415 35.995 1.925 ;
      RECT 5.865 1.645 6.095 1.925 ;
      RECT 7.245 1.645 7.475 2.155 ;
      RECT 11.845 1.645 12.075 2.155 ;
      RECT 14.605 1.645 14.835 2.155 ;
      RECT 16.445 1.645 16.675 2.155 ;
      RECT 17.365 1.645 17.595 2.155 ;
      RECT 19.205 1.645 19.435 2.155 ;
      RECT 21.965 1.645 22.195 2.155 ;
      RECT 25.185 1.645 25.415 1.925 ;
      RECT 27.945 1.645 28.175 1.925 ;
      RECT 30.245 1.645 30.475 1.925 ;
      RECT 32.545 1.645 32.775 1.925 ;
      RECT 0.805 1.925 2.875 2.155 ;
      RECT 4.025 1.925 4.715 2.155 ;
      RECT 5.405 1.925 5.635 2.665 ;
      RECT 5.865 1.925 6.555 2.155 ;
      RECT 7.705 1.925 8.395 2.155 ;
      RECT 9.085 1.925 11.615 2.155 ;
      RECT 13.685 1.925 14.375 2.155 ;
      RECT 19.665 1.925 20.355 2.155 ;
      RECT 23.345 1.925 24.495 2.155 ;
      RECT 24.725 1.925 25.415 2.155 ;
      RECT 25.645 1.925 25.875 2.665 ;
      RECT 26.565 1.925 28.175 2.155 ;
      RECT 28.405 1.925 28.635 2.665 ;
      RECT 29.325 1.925 30.015 2.155 ;
      RECT 30.245 1.925 32.775 2.155 ;
      RECT 33.005 1.925 33.235 2.665 ;
      RECT 34.385 1.925 35.075 2.155 ;
      RECT 35.305 1.925 35.995 2.155 ;
      RECT 2.645 2.155 2.875 2.665 ;
      RECT 6.325 2.155 6.555 2.435 ;
      RECT 9.085 2.155 9.315 2.665 ;
      RECT 23.345 2.155 23.575 2.435 ;
      RECT 24.725 2.155 24.955 2.665 ;
      RECT 26.565 2.155 26.795 2.665 ;
      RECT 27.485 2.155 27.715 2.435 ;
      RECT 32.085 2.155 32.315 2.435 ;
      RECT 0.345 2.435 2.415 2.665 ;
      RECT 3.105 2.435 3.335 3.175 ;
      RECT 4.485 2.435 5.175 2.665 ;
      RECT 5.865 2.435 6.095 3.315 ;
      RECT 6.785 2.435 7.475 2.665 ;
      RECT 8.625 2.435 8.855 3.010 ;
      RECT 9.545 2.435 10.235 2.665 ;
      RECT 12.765 2.435 13.455 2.665 ;
      RECT 15.065 2.435 15.755 2.665 ;
      RECT 15.985 2.435 16.675 2.665 ;
      RECT 17.825 2.435 18.515 2.665 ;
      RECT 18.745 2.435 19.435 2.665 ;
      RECT 20.125 2.435 20.815 2.665 ;
      RECT 21.505 2.435 22.195 2.665 ;
      RECT 22.885 2.435 23.575 2.665 ;
      RECT 25.185 2.435 25.415 3.010 ;
      RECT 27.025 2.435 27.255 3.315 ;
      RECT 27.945 2.435 28.175 3.315 ;
      RECT 28.865 2.435 29.555 2.665 ;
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
      RECT 24.265 2.640 24.495 2.945 ;
      RECT 26.105 2.640 26.335 2.945 ;
      RECT 34.385 2.640 34.615 3.935 ;
      RECT 35.305 2.640 35.535 3.010 ;
      RECT 2.185 2.665 2.415 3.010 ;
      RECT 4.945 2.665 5.175 3.315 ;
      RECT 6.785 2.665 7.015 3.315 ;
      RECT 9.545 2.665 9.775 3.010 ;
      RECT 13.225 2.665 13.455 3.010 ;
      RECT 15.065 2.665 15.295 3.010 ;
      RECT 15.985 2.665 16.215 3.010 ;
      RECT 17.825 2.665 18.055 3.010 ;
      RECT 18.745 2.665 18.975 3.010 ;
      RECT 20.585 2.665 20.815 2.945 ;
      RECT 21.505 2.665 21.735 3.010 ;
      RECT 23.345 2.665 23.575 3.010 ;
      RECT 28.865 2.665 29.095 3.010 ;
      RECT 31.625 2.665 31.855 3.010 ;
      RECT 33.465 2.665 33.695 3.010 ;
      RECT 10.465 2.745 10.695 2.945 ;
      RECT 11.385 2.745 11.615 3.935 ;
      RECT 12.305 2.745 12.535 2.945 ;
      RECT 29.785 2.745 30.015 3.935 ;
      RECT 30.705 2.745 30.935 2.945 ;
      RECT 10.465 2.945 11.155 3.175 ;
      RECT 12.305 2.945 12.995 3.175 ;
      RECT 20.585 2.945 21.275 3.175 ;
      RECT 21.965 2.945 22.195 3.455 ;
      RECT 22.885 2.945 23.115 3.455 ;
      RECT 23.805 2.945 24.495 3.175 ;
      RECT 26.105 2.945 26.795 3.175 ;
      RECT 30.705 2.945 31.395 3.175 ;
      RECT 10.465 3.175 10.695 3.485 ;
      RECT 12.305 3.175 12.535 3.485 ;
      RECT 21.045 3.175 21.275 3.455 ;
      RECT 23.805 3.175 24.035 3.455 ;
      RECT 30.705 3.175 30.935 3.485 ;
      RECT 21.045 3.455 22.195 3.685 ;
      RECT 22.885 3.455 24.035 3.685 ;
      RECT 24.265 3.455 25.875 3.685 ;
      RECT 0.000 3.935 37.060 4.225 ;
    LAYER met1 ;
      RECT 1.695 0.335 1.985 1.365 ;
      RECT 5.375 0.335 5.665 1.695 ;
      RECT 9.055 0.335 9.805 0.685 ;
      RECT 12.275 0.335 13.025 1.185 ;
      RECT 33.435 0.335 34.185 1.185 ;
      RECT 5.835 0.345 6.125 0.845 ;
      RECT 25.155 0.345 25.445 0.365 ;
      RECT 27.915 0.345 28.205 1.355 ;
      RECT 31.595 0.345 31.885 2.385 ;
      RECT 32.515 0.345 32.805 3.225 ;
      RECT 21.015 0.365 25.445 0.655 ;
      RECT 21.015 0.655 21.305 1.695 ;
      RECT 25.155 0.655 25.445 2.715 ;
      RECT 9.055 0.685 9.345 2.715 ;
      RECT 5.835 0.845 6.585 1.195 ;
      RECT 11.355 0.845 12.105 1.695 ;
      RECT 35.275 0.845 36.485 1.195 ;
      RECT 0.315 0.855 0.605 2.385 ;
      RECT 1.235 0.855 1.525 1.865 ;
      RECT 2.155 0.855 2.905 1.185 ;
      RECT 3.075 0.855 3.825 1.185 ;
      RECT 4.455 0.855 5.205 1.185 ;
      RECT 6.755 0.855 7.505 1.185 ;
      RECT 8.135 0.855 8.885 1.185 ;
      RECT 10.435 0.855 11.185 1.185 ;
      RECT 13.195 0.855 13.945 1.365 ;
      RECT 15.035 0.855 15.785 1.695 ;
      RECT 15.955 0.855 16.705 1.365 ;
      RECT 17.795 0.855 18.545 1.695 ;
      RECT 18.715 0.855 19.465 1.185 ;
      RECT 20.095 0.855 20.845 1.185 ;
      RECT 21.475 0.855 22.225 1.385 ;
      RECT 22.855 0.855 23.605 1.185 ;
      RECT 23.775 0.855 24.525 1.185 ;
      RECT 26.075 0.855 26.365 2.895 ;
      RECT 26.535 0.855 27.285 1.185 ;
      RECT 27.455 0.855 27.745 2.885 ;
      RECT 28.835 0.855 29.585 1.185 ;
      RECT 30.675 0.855 31.425 2.215 ;
      RECT 32.055 0.855 32.345 2.725 ;
      RECT 2.615 1.185 2.905 1.705 ;
      RECT 3.075 1.185 3.365 3.225 ;
      RECT 4.915 1.185 5.205 2.385 ;
      RECT 6.755 1.185 7.045 2.385 ;
      RECT 8.595 1.185 8.885 2.715 ;
      RECT 10.435 1.185 10.725 2.895 ;
      RECT 12.275 1.185 12.565 2.895 ;
      RECT 18.715 1.185 19.005 1.865 ;
      RECT 20.555 1.185 20.845 2.385 ;
      RECT 23.315 1.185 23.605 2.385 ;
      RECT 23.775 1.185 24.065 3.735 ;
      RECT 26.995 1.185 27.285 3.225 ;
      RECT 28.835 1.185 29.125 2.385 ;
      RECT 33.435 1.185 33.725 1.865 ;
      RECT 5.835 1.195 6.125 3.225 ;
      RECT 36.195 1.195 36.485 3.225 ;
      RECT 7.215 1.355 7.505 1.365 ;
      RECT 9.515 1.355 10.265 1.705 ;
      RECT 14.575 1.355 14.865 1.365 ;
      RECT 17.335 1.355 17.625 1.365 ;
      RECT 24.695 1.355 24.985 1.365 ;
      RECT 25.615 1.355 25.905 2.715 ;
      RECT 26.535 1.355 26.825 2.715 ;
      RECT 27.915 1.355 28.665 1.705 ;
      RECT 30.215 1.355 30.505 1.365 ;
      RECT 32.975 1.355 33.265 2.715 ;
      RECT 1.695 1.365 2.445 1.695 ;
      RECT 6.295 1.365 6.585 2.215 ;
      RECT 7.215 1.365 7.965 1.695 ;
      RECT 13.195 1.365 14.865 1.695 ;
      RECT 15.955 1.365 17.625 1.695 ;
      RECT 22.395 1.365 23.145 1.385 ;
      RECT 24.235 1.365 24.985 1.695 ;
      RECT 29.755 1.365 30.505 1.695 ;
      RECT 21.475 1.385 23.145 2.205 ;
      RECT 7.215 1.695 7.505 1.705 ;
      RECT 13.195 1.695 13.945 1.705 ;
      RECT 14.575 1.695 14.865 1.705 ;
      RECT 15.035 1.695 15.325 2.385 ;
      RECT 15.955 1.695 16.705 1.705 ;
      RECT 17.335 1.695 17.625 1.705 ;
      RECT 17.795 1.695 18.085 2.385 ;
      RECT 24.695 1.695 24.985 1.705 ;
      RECT 30.215 1.695 30.505 1.705 ;
      RECT 9.515 1.705 9.805 2.385 ;
      RECT 13.195 1.705 13.485 2.385 ;
      RECT 15.955 1.705 16.245 2.385 ;
      RECT 27.915 1.705 28.205 2.715 ;
      RECT 0.775 1.865 1.525 2.215 ;
      RECT 1.695 1.865 2.445 2.715 ;
      RECT 4.455 1.865 4.745 1.875 ;
      RECT 5.375 1.865 5.665 3.395 ;
      RECT 10.895 1.865 11.645 2.215 ;
      RECT 18.715 1.865 19.465 1.875 ;
      RECT 20.095 1.865 20.385 1.875 ;
      RECT 21.015 1.865 21.305 3.395 ;
      RECT 29.295 1.865 29.585 1.875 ;
      RECT 33.435 1.865 34.185 2.715 ;
      RECT 2.615 1.875 2.905 3.395 ;
      RECT 3.535 1.875 3.825 2.885 ;
      RECT 3.995 1.875 4.745 2.205 ;
      RECT 7.675 1.875 8.425 2.205 ;
      RECT 13.655 1.875 14.405 2.205 ;
      RECT 18.715 1.875 20.385 2.205 ;
      RECT 24.235 1.875 24.525 3.405 ;
      RECT 24.695 1.875 24.985 3.235 ;
      RECT 28.375 1.875 28.665 2.885 ;
      RECT 29.295 1.875 30.045 2.205 ;
      RECT 34.355 1.875 35.105 2.205 ;
      RECT 35.275 1.875 36.025 2.725 ;
      RECT 4.455 2.205 4.745 2.215 ;
      RECT 8.135 2.205 8.425 2.885 ;
      RECT 13.655 2.205 13.945 2.885 ;
      RECT 18.715 2.205 19.465 2.715 ;
      RECT 20.095 2.205 20.385 2.215 ;
      RECT 21.475 2.205 22.225 2.715 ;
      RECT 22.855 2.205 23.145 2.215 ;
      RECT 29.295 2.205 29.585 2.215 ;
      RECT 34.815 2.205 35.105 2.885 ;
      RECT 30.675 2.215 30.965 2.895 ;
      RECT 0.315 2.385 1.065 2.715 ;
      RECT 4.455 2.385 5.205 2.885 ;
      RECT 6.755 2.385 7.505 3.235 ;
      RECT 9.515 2.385 10.265 2.715 ;
      RECT 12.735 2.385 13.485 2.715 ;
      RECT 15.035 2.385 15.785 2.715 ;
      RECT 15.955 2.385 16.705 2.715 ;
      RECT 17.795 2.385 18.545 2.715 ;
      RECT 20.095 2.385 20.845 2.715 ;
      RECT 22.855 2.385 23.605 2.715 ;
      RECT 28.835 2.385 29.585 2.715 ;
      RECT 31.135 2.385 31.885 2.715 ;
      RECT 3.535 2.885 5.205 3.235 ;
      RECT 8.135 2.885 8.885 3.235 ;
      RECT 13.655 2.885 14.405 3.235 ;
      RECT 25.155 2.885 25.905 3.405 ;
      RECT 27.455 2.885 29.125 3.235 ;
      RECT 34.355 2.885 35.105 3.235 ;
      RECT 10.435 2.895 11.185 3.225 ;
      RECT 12.275 2.895 13.025 3.225 ;
      RECT 21.935 2.895 22.225 2.915 ;
      RECT 22.855 2.895 23.145 2.915 ;
      RECT 26.075 2.895 26.825 3.745 ;
      RECT 30.675 2.895 31.425 3.225 ;
      RECT 21.935 2.915 23.145 3.205 ;
      RECT 21.935 3.205 22.225 3.735 ;
      RECT 22.855 3.205 23.145 3.735 ;
      RECT 10.435 3.225 10.725 3.235 ;
      RECT 2.615 3.395 3.365 3.745 ;
      RECT 5.375 3.395 6.125 3.745 ;
      RECT 21.015 3.395 21.765 3.745 ;
      RECT 24.235 3.405 25.905 3.735 ;
    LAYER met2 ;
      RECT 1.695 0.335 1.985 0.875 ;
      RECT 5.375 0.335 5.665 0.365 ;
      RECT 9.055 0.335 9.805 0.365 ;
      RECT 12.275 0.335 13.025 0.365 ;
      RECT 33.435 0.335 34.185 0.365 ;
      RECT 5.375 0.365 9.805 0.655 ;
      RECT 12.275 0.365 34.185 0.655 ;
      RECT 5.375 0.655 5.665 0.875 ;
      RECT 9.055 0.655 9.805 0.685 ;
      RECT 12.275 0.655 13.025 0.685 ;
      RECT 33.435 0.655 34.185 0.685 ;
      RECT 5.835 0.845 6.585 0.875 ;
      RECT 11.355 0.845 12.105 0.875 ;
      RECT 31.595 0.845 31.885 0.875 ;
      RECT 35.275 0.845 36.485 0.875 ;
      RECT 0.605 0.875 5.665 1.165 ;
      RECT 5.835 0.875 31.885 1.165 ;
      RECT 35.275 0.875 36.195 1.165 ;
      RECT 1.695 1.165 1.985 1.195 ;
      RECT 5.375 1.165 5.665 1.195 ;
      RECT 5.835 1.165 6.585 1.195 ;
      RECT 11.355 1.165 12.105 1.195 ;
      RECT 31.595 1.165 31.885 1.705 ;
      RECT 35.275 1.165 36.485 1.195 ;
      RECT 36.195 1.195 36.485 1.705 ;
      RECT 2.615 1.355 2.905 1.385 ;
      RECT 7.215 1.355 7.505 1.385 ;
      RECT 9.515 1.355 10.265 1.385 ;
      RECT 10.435 1.355 10.725 1.895 ;
      RECT 13.195 1.355 13.945 1.385 ;
      RECT 14.575 1.355 14.865 1.385 ;
      RECT 15.955 1.355 16.705 1.385 ;
      RECT 17.335 1.355 17.625 1.385 ;
      RECT 24.695 1.355 24.985 1.385 ;
      RECT 25.615 1.355 25.905 1.385 ;
      RECT 26.535 1.355 26.825 1.895 ;
      RECT 27.915 1.355 28.665 1.385 ;
      RECT 30.215 1.355 30.505 1.385 ;
      RECT 32.975 1.355 33.265 1.895 ;
      RECT 2.615 1.385 10.265 1.675 ;
      RECT 13.195 1.385 14.865 1.675 ;
      RECT 15.955 1.385 17.625 1.675 ;
      RECT 17.795 1.385 25.905 1.675 ;
      RECT 27.915 1.385 30.505 1.675 ;
      RECT 2.615 1.675 2.905 1.705 ;
      RECT 7.215 1.675 7.505 1.705 ;
      RECT 9.515 1.675 10.265 1.705 ;
      RECT 13.195 1.675 13.945 1.705 ;
      RECT 14.575 1.675 14.865 1.705 ;
      RECT 15.955 1.675 16.705 1.705 ;
      RECT 17.335 1.675 17.625 1.705 ;
      RECT 17.795 1.675 18.085 1.895 ;
      RECT 24.695 1.675 24.985 1.705 ;
      RECT 25.615 1.675 25.905 1.705 ;
      RECT 27.915 1.675 28.665 1.705 ;
      RECT 30.215 1.675 30.505 1.705 ;
      RECT 0.775 1.865 1.525 1.895 ;
      RECT 1.695 1.865 2.445 1.895 ;
      RECT 4.455 1.865 4.745 1.895 ;
      RECT 5.375 1.865 5.665 1.895 ;
      RECT 6.295 1.865 6.585 1.895 ;
      RECT 10.895 1.865 11.645 1.895 ;
      RECT 18.715 1.865 19.465 1.895 ;
      RECT 20.095 1.865 20.385 1.895 ;
      RECT 21.015 1.865 21.305 1.895 ;
      RECT 21.475 1.865 22.225 1.895 ;
      RECT 22.855 1.865 23.145 1.895 ;
      RECT 26.995 1.865 27.285 2.405 ;
      RECT 29.295 1.865 29.585 1.895 ;
      RECT 30.675 1.865 31.425 1.895 ;
      RECT 32.055 1.865 32.345 1.895 ;
      RECT 33.435 1.865 34.185 1.895 ;
      RECT 0.605 1.895 1.525 2.185 ;
      RECT 1.695 1.895 4.745 2.185 ;
      RECT 5.375 1.895 10.725 2.185 ;
      RECT 10.895 1.895 18.085 2.185 ;
      RECT 18.715 1.895 21.305 2.185 ;
      RECT 21.475 1.895 26.825 2.185 ;
      RECT 29.295 1.895 31.425 2.185 ;
      RECT 32.055 1.895 33.265 2.185 ;
      RECT 33.435 1.895 36.195 2.185 ;
      RECT 0.775 2.185 1.525 2.215 ;
      RECT 1.695 2.185 2.445 2.215 ;
      RECT 4.455 2.185 4.745 2.215 ;
      RECT 5.375 2.185 5.665 2.215 ;
      RECT 6.295 2.185 6.585 2.215 ;
      RECT 10.435 2.185 10.725 2.215 ;
      RECT 10.895 2.185 11.645 2.215 ;
      RECT 18.715 2.185 19.465 2.215 ;
      RECT 20.095 2.185 20.385 2.215 ;
      RECT 21.015 2.185 21.305 2.215 ;
      RECT 21.475 2.185 22.225 2.215 ;
      RECT 22.855 2.185 23.145 2.215 ;
      RECT 26.535 2.185 26.825 2.215 ;
      RECT 29.295 2.185 29.585 2.215 ;
      RECT 30.675 2.185 31.425 2.215 ;
      RECT 32.055 2.185 32.345 2.725 ;
      RECT 32.975 2.185 33.265 2.215 ;
      RECT 33.435 2.185 34.185 2.215 ;
      RECT 1.235 2.215 1.525 2.405 ;
      RECT 32.515 2.375 32.805 2.405 ;
      RECT 35.275 2.375 36.025 2.405 ;
      RECT 1.235 2.405 27.285 2.695 ;
      RECT 32.515 2.405 36.025 2.695 ;
      RECT 26.995 2.695 27.285 2.725 ;
      RECT 32.515 2.695 32.805 2.725 ;
      RECT 35.275 2.695 36.025 2.725 ;
      RECT 3.535 2.885 5.205 3.235 ;
      RECT 6.755 2.885 7.505 2.915 ;
      RECT 8.135 2.885 8.885 2.915 ;
      RECT 10.435 2.885 10.725 2.915 ;
      RECT 13.655 2.885 14.405 2.915 ;
      RECT 24.695 2.885 24.985 2.915 ;
      RECT 25.155 2.885 25.905 2.915 ;
      RECT 27.455 2.885 29.125 2.915 ;
      RECT 34.355 2.885 35.105 2.915 ;
      RECT 6.755 2.915 8.885 3.205 ;
      RECT 10.435 2.915 24.985 3.205 ;
      RECT 25.155 2.915 35.105 3.205 ;
      RECT 6.755 3.205 7.505 3.235 ;
      RECT 8.135 3.205 8.885 3.235 ;
      RECT 10.435 3.205 10.725 3.235 ;
      RECT 13.655 3.205 14.405 3.235 ;
      RECT 24.695 3.205 24.985 3.235 ;
      RECT 25.155 3.205 25.905 3.235 ;
      RECT 27.455 3.205 29.125 3.235 ;
      RECT 34.355 3.205 35.105 3.235 ;
      RECT 2.615 3.395 3.365 3.425 ;
      RECT 5.375 3.395 6.125 3.425 ;
      RECT 21.015 3.395 21.765 3.425 ;
      RECT 26.075 3.395 26.825 3.425 ;
      RECT 2.615 3.425 6.125 3.715 ;
      RECT 21.015 3.425 26.825 3.715 ;
      RECT 2.615 3.715 3.365 3.745 ;
      RECT 5.375 3.715 6.125 3.745 ;
      RECT 21.015 3.715 21.765 3.745 ;
      RECT 26.075 3.715 26.825 3.745 ;
  END
END rudet_sl__detff_monitor

END LIBRARY
