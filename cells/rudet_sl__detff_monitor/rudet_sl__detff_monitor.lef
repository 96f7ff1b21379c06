VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__detff_monitor
  CLASS CORE ;
  FOREIGN rudet_sl__detff_monitor ;
  ORIGIN 0.000 0.000 ;
  SIZE 41.480 BY 4.080 ;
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
        RECT 40.795 1.895 41.480 2.185 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.795 0.875 41.480 1.165 ;
    END
  END ERR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 41.480 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 41.480 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 41.480 0.145 ;
      RECT 4.025 0.145 4.255 1.165 ;
      RECT 7.705 0.145 7.935 1.165 ;
      RECT 11.385 0.145 11.615 1.165 ;
      RECT 14.145 0.145 14.375 1.100 ;
      RECT 16.905 0.145 17.135 1.100 ;
      RECT 19.665 0.145 19.895 1.100 ;
      RECT 22.425 0.145 22.655 1.100 ;
      RECT 29.785 0.145 30.015 1.165 ;
      RECT 33.465 0.145 33.695 1.100 ;
      RECT 38.065 0.145 38.295 1.100 ;
      RECT 39.905 0.145 40.135 1.100 ;
      RECT 5.865 0.395 6.095 1.165 ;
      RECT 25.185 0.395 25.415 1.135 ;
      RECT 27.945 0.395 28.175 1.165 ;
      RECT 0.345 0.425 0.575 1.645 ;
      RECT 1.265 0.425 1.495 1.645 ;
      RECT 2.185 0.425 2.415 0.905 ;
      RECT 4.945 0.425 5.175 0.905 ;
      RECT 6.785 0.425 7.015 0.905 ;
      RECT 10.465 0.425 10.695 0.905 ;
      RECT 12.305 0.425 12.535 0.905 ;
      RECT 27.025 0.425 27.255 0.905 ;
      RECT 30.705 0.425 30.935 0.905 ;
      RECT 3.105 0.730 3.335 1.645 ;
      RECT 8.625 0.730 8.855 0.905 ;
      RECT 13.225 0.730 13.455 0.905 ;
      RECT 15.065 0.730 15.295 0.905 ;
      RECT 15.985 0.730 16.215 0.905 ;
      RECT 17.825 0.730 18.055 0.905 ;
      RECT 18.745 0.730 18.975 0.905 ;
      RECT 20.585 0.730 20.815 0.905 ;
      RECT 21.505 0.730 21.735 0.905 ;
      RECT 23.345 0.730 23.575 1.645 ;
      RECT 24.265 0.730 24.495 0.905 ;
      RECT 26.105 0.730 26.335 1.645 ;
      RECT 28.865 0.730 29.095 0.905 ;
      RECT 31.625 0.730 31.855 1.645 ;
      RECT 32.545 0.730 32.775 1.100 ;
      RECT 34.385 0.730 34.615 1.100 ;
      RECT 35.305 0.730 35.535 0.905 ;
      RECT 36.225 0.730 36.455 0.905 ;
      RECT 37.145 0.730 37.375 1.100 ;
      RECT 38.985 0.730 39.215 0.905 ;
      RECT 40.825 0.730 41.055 0.905 ;
      RECT 1.725 0.905 1.955 1.645 ;
      RECT 2.185 0.905 2.875 1.135 ;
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
      RECT 20.585 0.905 21.275 1.135 ;
      RECT 21.505 0.905 22.195 1.135 ;
      RECT 23.805 0.905 24.495 1.135 ;
      RECT 24.725 0.905 24.955 1.415 ;
      RECT 25.645 0.905 25.875 1.645 ;
      RECT 26.565 0.905 27.255 1.135 ;
      RECT 28.405 0.905 28.635 1.415 ;
      RECT 28.865 0.905 29.555 1.135 ;
      RECT 30.705 0.905 31.395 1.135 ;
      RECT 35.305 0.905 35.995 1.135 ;
      RECT 36.225 0.905 36.915 1.135 ;
      RECT 38.525 0.905 39.215 1.135 ;
      RECT 40.365 0.905 41.055 1.135 ;
      RECT 2.185 1.135 2.415 1.165 ;
      RECT 4.945 1.135 5.175 1.165 ;
      RECT 6.785 1.135 7.015 1.165 ;
      RECT 10.465 1.135 10.695 1.165 ;
      RECT 12.305 1.135 12.535 1.165 ;
      RECT 27.025 1.135 27.255 1.165 ;
      RECT 30.705 1.135 30.935 1.165 ;
      RECT 0.805 1.255 1.035 1.925 ;
      RECT 6.325 1.255 6.555 1.645 ;
      RECT 27.485 1.255 27.715 1.415 ;
      RECT 3.565 1.415 4.255 1.645 ;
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
      RECT 19.665 1.415 20.355 1.645 ;
      RECT 21.965 1.415 22.655 1.645 ;
      RECT 22.885 1.415 23.115 1.925 ;
      RECT 24.725 1.415 25.415 1.645 ;
      RECT 26.565 1.415 27.715 1.645 ;
      RECT 27.945 1.415 28.635 1.645 ;
      RECT 29.325 1.415 29.555 1.925 ;
      RECT 29.785 1.415 30.475 1.645 ;
      RECT 32.085 1.415 32.775 1.645 ;
      RECT 33.005 1.415 33.695 1.645 ;
      RECT 33.925 1.415 34.155 1.925 ;
      RECT 34.385 1.415 35.075 1.645 ;
      RECT 36.685 1.415 37.375 1.645 ;
      RECT 37.605 1.415 37.835 1.925 ;
      RECT 39.445 1.415 40.135 1.645 ;
      RECT 40.365 1.415 40.595 1.925 ;
      RECT 3.565 1.645 3.795 2.155 ;
      RECT 5.865 1.645 6.095 1.925 ;
      RECT 7.245 1.645 7.475 2.155 ;
      RECT 11.845 1.645 12.075 2.155 ;
      RECT 14.605 1.645 14.835 2.155 ;
      RECT 16.445 1.645 16.675 2.155 ;
      RECT 17.365 1.645 17.595 2.155 ;
      RECT 19.205 1.645 19.435 2.155 ;
      RECT 20.125 1.645 20.355 2.155 ;
      RECT 21.965 1.645 22.195 2.155 ;
      RECT 25.185 1.645 25.415 1.925 ;
      RECT 26.565 1.645 26.795 2.155 ;
      RECT 27.945 1.645 28.175 1.925 ;
      RECT 30.245 1.645 30.475 2.155 ;
      RECT 32.085 1.645 32.315 2.155 ;
      RECT 33.005 1.645 33.235 2.155 ;
      RECT 34.845 1.645 35.075 2.155 ;
      RECT 36.685 1.645 36.915 2.155 ;
      RECT 39.445 1.645 39.675 2.155 ;
      RECT 0.805 1.925 2.875 2.155 ;
      RECT 4.025 1.925 4.715 2.155 ;
      RECT 5.405 1.925 5.635 2.665 ;
      RECT 5.865 1.925 6.555 2.155 ;
      RECT 7.705 1.925 8.395 2.155 ;
      RECT 9.085 1.925 11.155 2.155 ;
      RECT 13.685 1.925 14.375 2.155 ;
      RECT 22.425 1.925 23.115 2.155 ;
      RECT 24.725 1.925 24.955 2.665 ;
      RECT 25.185 1.925 25.875 2.155 ;
      RECT 27.485 1.925 28.175 2.155 ;
      RECT 28.405 1.925 28.635 2.665 ;
      RECT 29.325 1.925 30.015 2.155 ;
      RECT 33.925 1.925 34.615 2.155 ;
      RECT 37.605 1.925 38.295 2.155 ;
      RECT 39.905 1.925 40.595 2.155 ;
      RECT 2.645 2.155 2.875 2.435 ;
      RECT 6.325 2.155 6.555 2.435 ;
      RECT 9.085 2.155 9.315 2.665 ;
      RECT 25.645 2.155 25.875 2.435 ;
      RECT 27.485 2.155 27.715 2.665 ;
      RECT 0.345 2.435 2.415 2.665 ;
      RECT 3.105 2.435 3.795 2.665 ;
      RECT 4.945 2.435 5.175 3.315 ;
      RECT 5.865 2.435 6.095 3.315 ;
      RECT 6.785 2.435 7.475 2.665 ;
      RECT 8.625 2.435 8.855 3.175 ;
      RECT 9.545 2.435 10.235 2.665 ;
      RECT 12.765 2.435 13.455 2.665 ;
      RECT 15.065 2.435 15.755 2.665 ;
      RECT 15.985 2.435 16.675 2.665 ;
      RECT 17.825 2.435 18.515 2.665 ;
      RECT 18.745 2.435 19.435 2.665 ;
      RECT 20.585 2.435 21.275 2.665 ;
      RECT 21.505 2.435 22.195 2.665 ;
      RECT 23.345 2.435 24.035 2.665 ;
      RECT 24.265 2.435 24.495 3.175 ;
      RECT 25.185 2.435 25.415 3.175 ;
      RECT 26.105 2.435 26.335 3.175 ;
      RECT 27.025 2.435 27.255 3.315 ;
      RECT 27.945 2.435 28.175 3.315 ;
      RECT 28.865 2.435 29.095 3.175 ;
      RECT 36.685 2.435 37.375 2.665 ;
      RECT 38.985 2.435 39.675 2.665 ;
      RECT 40.825 2.435 41.055 3.175 ;
      RECT 4.025 2.640 4.255 3.935 ;
      RECT 7.705 2.640 7.935 3.935 ;
      RECT 14.145 2.640 14.375 3.935 ;
      RECT 16.905 2.640 17.135 3.935 ;
      RECT 19.665 2.640 19.895 3.935 ;
      RECT 22.425 2.640 22.655 3.935 ;
      RECT 31.625 2.640 31.855 2.945 ;
      RECT 32.545 2.640 32.775 3.935 ;
      RECT 33.465 2.640 33.695 2.945 ;
      RECT 34.385 2.640 34.615 2.945 ;
      RECT 35.305 2.640 35.535 2.945 ;
      RECT 36.225 2.640 36.455 3.935 ;
      RECT 38.065 2.640 38.295 3.935 ;
      RECT 39.905 2.640 40.135 3.935 ;
      RECT 2.185 2.665 2.415 3.010 ;
      RECT 3.105 2.665 3.335 3.010 ;
      RECT 6.785 2.665 7.015 3.315 ;
      RECT 9.545 2.665 9.775 3.010 ;
      RECT 13.225 2.665 13.455 3.010 ;
      RECT 15.065 2.665 15.295 3.010 ;
      RECT 15.985 2.665 16.215 3.010 ;
      RECT 17.825 2.665 18.055 3.010 ;
      RECT 18.745 2.665 18.975 3.010 ;
      RECT 20.585 2.665 20.815 3.010 ;
      RECT 21.505 2.665 21.735 3.010 ;
      RECT 23.345 2.665 23.575 2.945 ;
      RECT 37.145 2.665 37.375 3.010 ;
      RECT 38.985 2.665 39.215 3.010 ;
      RECT 10.465 2.745 10.695 2.945 ;
      RECT 11.385 2.745 11.615 3.935 ;
      RECT 12.305 2.745 12.535 2.945 ;
      RECT 29.785 2.745 30.015 3.935 ;
      RECT 30.705 2.745 30.935 2.945 ;
      RECT 10.465 2.945 11.155 3.175 ;
      RECT 12.305 2.945 12.995 3.175 ;
      RECT 23.345 2.945 24.035 3.175 ;
      RECT 30.705 2.945 31.395 3.175 ;
      RECT 31.625 2.945 32.315 3.175 ;
      RECT 33.005 2.945 33.695 3.175 ;
      RECT 33.925 2.945 34.615 3.175 ;
      RECT 34.845 2.945 35.535 3.175 ;
      RECT 10.465 3.175 10.695 3.485 ;
      RECT 12.305 3.175 12.535 3.485 ;
      RECT 23.805 3.175 24.035 3.455 ;
      RECT 30.705 3.175 30.935 3.485 ;
      RECT 32.085 3.175 32.315 3.685 ;
      RECT 33.465 3.175 33.695 3.455 ;
      RECT 34.845 3.175 35.075 3.455 ;
      RECT 23.805 3.455 26.795 3.685 ;
      RECT 33.465 3.455 35.075 3.685 ;
      RECT 0.000 3.935 41.480 4.225 ;
    LAYER met1 ;
      RECT 1.695 0.335 1.985 1.695 ;
      RECT 5.375 0.335 5.665 1.695 ;
      RECT 9.055 0.335 9.805 0.685 ;
      RECT 12.275 0.335 13.025 1.185 ;
      RECT 32.055 0.335 32.805 0.685 ;
      RECT 39.415 0.335 40.165 0.685 ;
      RECT 5.835 0.345 6.125 0.845 ;
      RECT 25.155 0.345 25.445 0.365 ;
      RECT 27.915 0.345 28.205 0.845 ;
      RECT 22.855 0.365 25.445 0.655 ;
      RECT 22.855 0.655 23.145 1.385 ;
      RECT 25.155 0.655 25.445 3.225 ;
      RECT 9.055 0.685 9.345 2.715 ;
      RECT 32.055 0.685 32.345 1.365 ;
      RECT 39.415 0.685 39.705 1.365 ;
      RECT 3.535 0.845 4.285 0.855 ;
      RECT 4.915 0.845 5.205 0.855 ;
      RECT 5.835 0.845 6.585 1.195 ;
      RECT 11.355 0.845 12.105 1.695 ;
      RECT 24.695 0.845 24.985 1.695 ;
      RECT 26.075 0.845 26.365 3.225 ;
      RECT 27.455 0.845 28.205 1.195 ;
      RECT 29.755 0.845 30.505 1.695 ;
      RECT 32.975 0.845 33.725 1.695 ;
      RECT 34.355 0.845 35.105 1.695 ;
      RECT 38.955 0.845 39.245 0.855 ;
      RECT 40.335 0.845 41.085 1.195 ;
      RECT 0.315 0.855 0.605 2.385 ;
      RECT 1.235 0.855 1.525 1.355 ;
      RECT 2.155 0.855 2.905 1.705 ;
      RECT 3.075 0.855 3.365 2.385 ;
      RECT 3.535 0.855 5.205 1.185 ;
      RECT 6.755 0.855 7.505 1.185 ;
      RECT 8.135 0.855 8.885 1.185 ;
      RECT 10.435 0.855 11.185 1.185 ;
      RECT 13.195 0.855 13.945 1.365 ;
      RECT 15.035 0.855 15.785 1.695 ;
      RECT 15.955 0.855 16.705 1.365 ;
      RECT 17.795 0.855 18.545 1.695 ;
      RECT 18.715 0.855 19.465 1.365 ;
      RECT 20.555 0.855 21.305 1.185 ;
      RECT 21.475 0.855 22.225 1.185 ;
      RECT 23.315 0.855 23.605 2.385 ;
      RECT 23.775 0.855 24.525 1.185 ;
      RECT 25.615 0.855 25.905 3.235 ;
      RECT 26.535 0.855 27.285 1.185 ;
      RECT 28.375 0.855 28.665 1.705 ;
      RECT 28.835 0.855 29.585 1.185 ;
      RECT 30.675 0.855 31.425 1.185 ;
      RECT 31.595 0.855 31.885 3.745 ;
      RECT 35.275 0.855 36.025 1.185 ;
      RECT 36.195 0.855 36.945 1.185 ;
      RECT 38.495 0.855 39.245 1.185 ;
      RECT 3.535 1.185 4.285 1.695 ;
      RECT 4.915 1.185 5.205 3.225 ;
      RECT 6.755 1.185 7.045 2.385 ;
      RECT 8.595 1.185 8.885 3.225 ;
      RECT 10.435 1.185 10.725 2.895 ;
      RECT 12.275 1.185 12.565 2.895 ;
      RECT 20.555 1.185 20.845 2.385 ;
      RECT 21.475 1.185 21.765 2.385 ;
      RECT 24.235 1.185 24.525 2.885 ;
      RECT 26.995 1.185 27.285 3.225 ;
      RECT 28.835 1.185 29.125 3.225 ;
      RECT 30.675 1.185 30.965 2.375 ;
      RECT 35.275 1.185 35.565 2.885 ;
      RECT 36.195 1.185 36.485 2.385 ;
      RECT 38.955 1.185 39.245 2.385 ;
      RECT 5.835 1.195 6.125 3.225 ;
      RECT 27.915 1.195 28.205 3.225 ;
      RECT 40.795 1.195 41.085 3.225 ;
      RECT 0.775 1.355 1.525 1.705 ;
      RECT 7.215 1.355 7.505 1.365 ;
      RECT 9.515 1.355 10.265 1.705 ;
      RECT 10.895 1.355 11.185 2.205 ;
      RECT 14.575 1.355 14.865 1.365 ;
      RECT 17.335 1.355 17.625 1.365 ;
      RECT 20.095 1.355 20.385 1.365 ;
      RECT 36.655 1.355 37.405 1.705 ;
      RECT 6.295 1.365 6.585 3.745 ;
      RECT 7.215 1.365 7.965 1.695 ;
      RECT 13.195 1.365 14.865 1.695 ;
      RECT 15.955 1.365 17.625 1.695 ;
      RECT 18.715 1.365 20.385 1.695 ;
      RECT 21.935 1.365 22.685 1.385 ;
      RECT 26.535 1.365 26.825 3.405 ;
      RECT 32.055 1.365 32.805 1.695 ;
      RECT 39.415 1.365 40.165 1.695 ;
      RECT 21.935 1.385 23.145 1.675 ;
      RECT 21.935 1.675 22.685 1.695 ;
      RECT 7.215 1.695 7.505 1.705 ;
      RECT 13.195 1.695 13.945 1.705 ;
      RECT 14.575 1.695 14.865 1.705 ;
      RECT 15.035 1.695 15.325 2.385 ;
      RECT 15.955 1.695 16.705 1.705 ;
      RECT 17.335 1.695 17.625 1.705 ;
      RECT 17.795 1.695 18.085 2.385 ;
      RECT 18.715 1.695 19.465 1.705 ;
      RECT 20.095 1.695 20.385 1.705 ;
      RECT 39.415 1.695 39.705 2.215 ;
      RECT 1.235 1.705 1.525 1.865 ;
      RECT 9.515 1.705 9.805 2.385 ;
      RECT 13.195 1.705 13.485 2.385 ;
      RECT 15.955 1.705 16.245 2.385 ;
      RECT 18.715 1.705 19.005 2.385 ;
      RECT 1.235 1.865 1.985 2.215 ;
      RECT 2.155 1.875 2.905 2.205 ;
      RECT 3.995 1.875 4.745 2.725 ;
      RECT 5.375 1.875 5.665 3.745 ;
      RECT 7.675 1.875 8.425 2.385 ;
      RECT 13.655 1.875 14.405 2.725 ;
      RECT 22.395 1.875 23.145 2.205 ;
      RECT 24.695 1.875 24.985 3.235 ;
      RECT 27.455 1.875 27.745 3.395 ;
      RECT 28.375 1.875 28.665 3.235 ;
      RECT 29.295 1.875 30.045 2.725 ;
      RECT 33.895 1.875 34.645 2.205 ;
      RECT 37.575 1.875 38.325 2.205 ;
      RECT 39.875 1.875 40.625 2.725 ;
      RECT 2.615 2.205 2.905 2.885 ;
      RECT 22.855 2.205 23.145 3.395 ;
      RECT 33.895 2.205 34.185 2.375 ;
      RECT 37.575 2.205 37.865 2.885 ;
      RECT 2.155 2.375 2.445 2.385 ;
      RECT 30.675 2.375 31.425 3.225 ;
      RECT 33.435 2.375 34.185 2.725 ;
      RECT 37.115 2.375 37.405 2.385 ;
      RECT 0.315 2.385 1.065 2.715 ;
      RECT 1.695 2.385 2.445 2.715 ;
      RECT 3.075 2.385 3.825 2.715 ;
      RECT 6.755 2.385 8.425 2.715 ;
      RECT 9.515 2.385 10.265 2.715 ;
      RECT 12.735 2.385 13.485 2.715 ;
      RECT 15.035 2.385 15.785 2.715 ;
      RECT 15.955 2.385 16.705 2.715 ;
      RECT 17.795 2.385 18.545 2.715 ;
      RECT 18.715 2.385 19.465 2.715 ;
      RECT 20.555 2.385 21.305 3.235 ;
      RECT 21.475 2.385 22.225 2.715 ;
      RECT 23.315 2.385 24.065 2.715 ;
      RECT 36.195 2.385 37.405 2.715 ;
      RECT 38.955 2.385 39.705 2.715 ;
      RECT 2.155 2.715 2.445 3.235 ;
      RECT 6.755 2.715 7.045 2.725 ;
      RECT 7.675 2.715 8.425 2.725 ;
      RECT 21.475 2.715 21.765 3.395 ;
      RECT 36.195 2.715 36.485 2.725 ;
      RECT 37.115 2.715 37.405 2.725 ;
      RECT 2.615 2.885 3.365 3.235 ;
      RECT 23.775 2.885 24.525 3.235 ;
      RECT 34.355 2.885 34.645 2.895 ;
      RECT 35.275 2.885 36.025 3.235 ;
      RECT 37.575 2.885 38.325 3.235 ;
      RECT 10.435 2.895 11.185 3.225 ;
      RECT 12.275 2.895 13.025 3.225 ;
      RECT 32.055 2.895 32.345 3.395 ;
      RECT 32.975 2.895 33.725 3.225 ;
      RECT 33.895 2.895 34.645 3.225 ;
      RECT 33.435 3.225 33.725 3.395 ;
      RECT 34.355 3.225 34.645 3.235 ;
      RECT 21.475 3.395 22.225 3.745 ;
      RECT 22.855 3.395 23.605 3.745 ;
      RECT 27.455 3.395 28.205 3.745 ;
      RECT 32.055 3.395 32.805 3.745 ;
      RECT 33.435 3.395 34.185 3.745 ;
      RECT 26.075 3.405 26.825 3.735 ;
    LAYER met2 ;
      RECT 1.695 0.335 1.985 0.365 ;
      RECT 5.375 0.335 5.665 0.365 ;
      RECT 9.055 0.335 9.805 0.365 ;
      RECT 12.275 0.335 13.025 0.365 ;
      RECT 32.055 0.335 32.805 0.365 ;
      RECT 39.415 0.335 40.165 0.365 ;
      RECT 1.695 0.365 9.805 0.655 ;
      RECT 12.275 0.365 40.165 0.655 ;
      RECT 1.695 0.655 1.985 0.875 ;
      RECT 5.375 0.655 5.665 1.195 ;
      RECT 9.055 0.655 9.805 0.685 ;
      RECT 12.275 0.655 13.025 0.685 ;
      RECT 32.055 0.655 32.805 0.685 ;
      RECT 39.415 0.655 40.165 0.685 ;
      RECT 3.535 0.845 4.285 0.875 ;
      RECT 4.915 0.845 5.205 0.875 ;
      RECT 5.835 0.845 6.585 0.875 ;
      RECT 11.355 0.845 12.105 0.875 ;
      RECT 24.695 0.845 24.985 0.875 ;
      RECT 26.075 0.845 26.365 1.385 ;
      RECT 27.455 0.845 28.205 0.875 ;
      RECT 29.755 0.845 30.505 0.875 ;
      RECT 32.975 0.845 33.725 0.875 ;
      RECT 34.355 0.845 35.105 0.875 ;
      RECT 38.955 0.845 39.245 0.875 ;
      RECT 40.335 0.845 41.085 0.875 ;
      RECT 0.605 0.875 1.985 1.165 ;
      RECT 3.535 0.875 5.205 1.165 ;
      RECT 5.835 0.875 12.105 1.165 ;
      RECT 12.275 0.875 24.985 1.165 ;
      RECT 27.455 0.875 33.725 1.165 ;
      RECT 34.355 0.875 39.245 1.165 ;
      RECT 40.335 0.875 40.795 1.165 ;
      RECT 1.695 1.165 1.985 1.195 ;
      RECT 3.535 1.165 4.285 1.195 ;
      RECT 4.915 1.165 5.205 1.195 ;
      RECT 5.835 1.165 6.585 1.195 ;
      RECT 11.355 1.165 12.105 1.195 ;
      RECT 12.275 1.165 12.565 1.385 ;
      RECT 24.695 1.165 24.985 1.195 ;
      RECT 27.455 1.165 28.205 1.195 ;
      RECT 29.755 1.165 30.505 1.195 ;
      RECT 32.975 1.165 33.725 1.195 ;
      RECT 34.355 1.165 35.105 1.195 ;
      RECT 38.955 1.165 39.245 1.195 ;
      RECT 40.335 1.165 41.085 1.195 ;
      RECT 0.775 1.355 1.525 1.385 ;
      RECT 2.155 1.355 2.905 1.385 ;
      RECT 7.215 1.355 7.505 1.385 ;
      RECT 9.515 1.355 10.265 1.385 ;
      RECT 10.895 1.355 11.185 1.385 ;
      RECT 13.195 1.355 13.945 1.385 ;
      RECT 14.575 1.355 14.865 1.385 ;
      RECT 15.955 1.355 16.705 1.385 ;
      RECT 17.335 1.355 17.625 1.385 ;
      RECT 18.715 1.355 19.465 1.385 ;
      RECT 20.095 1.355 20.385 1.385 ;
      RECT 26.995 1.355 27.285 1.895 ;
      RECT 28.375 1.355 28.665 1.385 ;
      RECT 36.655 1.355 37.405 1.385 ;
      RECT 39.415 1.355 39.705 1.895 ;
      RECT 0.315 1.385 1.525 1.865 ;
      RECT 2.155 1.385 10.265 1.675 ;
      RECT 10.895 1.385 12.565 1.675 ;
      RECT 13.195 1.385 14.865 1.675 ;
      RECT 15.955 1.385 17.625 1.675 ;
      RECT 18.715 1.385 26.365 1.675 ;
      RECT 28.375 1.385 37.405 1.675 ;
      RECT 2.155 1.675 2.905 1.705 ;
      RECT 7.215 1.675 7.505 1.705 ;
      RECT 9.515 1.675 10.265 1.705 ;
      RECT 10.895 1.675 11.185 1.705 ;
      RECT 13.195 1.675 13.945 1.705 ;
      RECT 14.575 1.675 14.865 1.705 ;
      RECT 15.955 1.675 16.705 1.705 ;
      RECT 17.335 1.675 17.625 1.705 ;
      RECT 18.715 1.675 19.465 1.705 ;
      RECT 20.095 1.675 20.385 1.705 ;
      RECT 26.075 1.675 26.365 1.705 ;
      RECT 28.375 1.675 28.665 1.705 ;
      RECT 36.655 1.675 37.405 1.705 ;
      RECT 0.315 1.865 1.985 1.895 ;
      RECT 36.195 1.865 36.485 2.405 ;
      RECT 0.605 1.895 27.285 2.185 ;
      RECT 39.415 1.895 40.795 2.185 ;
      RECT 1.235 2.185 1.985 2.215 ;
      RECT 26.995 2.185 27.285 2.215 ;
      RECT 39.415 2.185 39.705 2.215 ;
      RECT 2.155 2.375 2.445 2.405 ;
      RECT 3.995 2.375 4.745 2.405 ;
      RECT 6.755 2.375 7.045 2.405 ;
      RECT 7.675 2.375 8.425 2.405 ;
      RECT 10.435 2.375 10.725 2.405 ;
      RECT 13.655 2.375 14.405 2.405 ;
      RECT 24.695 2.375 24.985 2.405 ;
      RECT 25.615 2.375 25.905 2.405 ;
      RECT 26.535 2.375 26.825 2.405 ;
      RECT 28.375 2.375 28.665 2.405 ;
      RECT 29.295 2.375 30.045 2.405 ;
      RECT 30.675 2.375 31.425 2.405 ;
      RECT 33.435 2.375 34.185 2.405 ;
      RECT 37.115 2.375 37.405 2.405 ;
      RECT 39.875 2.375 40.625 2.405 ;
      RECT 2.155 2.405 4.745 2.695 ;
      RECT 6.755 2.405 8.425 2.695 ;
      RECT 10.435 2.405 25.905 2.695 ;
      RECT 26.535 2.405 28.665 2.695 ;
      RECT 29.295 2.405 34.185 2.695 ;
      RECT 36.195 2.405 40.625 2.695 ;
      RECT 2.155 2.695 2.445 3.235 ;
      RECT 3.995 2.695 4.745 2.725 ;
      RECT 6.755 2.695 7.045 2.725 ;
      RECT 7.675 2.695 8.425 2.725 ;
      RECT 10.435 2.695 10.725 2.915 ;
      RECT 13.655 2.695 14.405 2.725 ;
      RECT 24.695 2.695 24.985 3.235 ;
      RECT 25.615 2.695 25.905 3.235 ;
      RECT 26.535 2.695 26.825 3.235 ;
      RECT 28.375 2.695 28.665 3.235 ;
      RECT 29.295 2.695 30.045 2.725 ;
      RECT 30.675 2.695 31.425 2.725 ;
      RECT 33.435 2.695 34.185 2.725 ;
      RECT 36.195 2.695 36.485 2.725 ;
      RECT 37.115 2.695 37.405 2.725 ;
      RECT 39.875 2.695 40.625 2.725 ;
      RECT 2.615 2.885 3.365 2.915 ;
      RECT 5.375 2.885 5.665 2.915 ;
      RECT 6.295 2.885 6.585 2.915 ;
      RECT 20.555 2.885 21.305 2.915 ;
      RECT 23.775 2.885 24.525 2.915 ;
      RECT 31.595 2.885 31.885 2.915 ;
      RECT 34.355 2.885 34.645 2.915 ;
      RECT 35.275 2.885 36.025 2.915 ;
      RECT 37.575 2.885 38.325 2.915 ;
      RECT 2.615 2.915 10.725 3.205 ;
      RECT 20.555 2.915 24.525 3.205 ;
      RECT 31.595 2.915 38.325 3.205 ;
      RECT 2.615 3.205 3.365 3.235 ;
      RECT 5.375 3.205 5.665 3.745 ;
      RECT 6.295 3.205 6.585 3.745 ;
      RECT 20.555 3.205 21.305 3.235 ;
      RECT 23.775 3.205 24.525 3.235 ;
      RECT 31.595 3.205 31.885 3.745 ;
      RECT 34.355 3.205 34.645 3.235 ;
      RECT 35.275 3.205 36.025 3.235 ;
      RECT 37.575 3.205 38.325 3.235 ;
      RECT 21.475 3.395 22.225 3.425 ;
      RECT 22.855 3.395 23.605 3.425 ;
      RECT 27.455 3.395 28.205 3.425 ;
      RECT 32.055 3.395 32.805 3.425 ;
      RECT 33.435 3.395 34.185 3.425 ;
      RECT 21.475 3.425 28.205 3.715 ;
      RECT 32.055 3.425 34.185 3.715 ;
      RECT 21.475 3.715 22.225 3.745 ;
      RECT 22.855 3.715 23.605 3.745 ;
      RECT 27.455 3.715 28.205 3.745 ;
      RECT 32.055 3.715 32.805 3.745 ;
      RECT 33.435 3.715 34.185 3.745 ;
  END
END rudet_sl__detff_monitor

END LIBRARY
