VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__detff_monitor
  CLASS CORE ;
  FOREIGN rudet_sl__detff_monitor ;
  ORIGIN 0.000 0.000 ;
  SIZE 31.280 BY 4.080 ;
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
        RECT 30.675 1.895 31.280 2.185 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.675 0.875 31.280 1.165 ;
    END
  END ERR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 31.280 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 31.280 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 31.280 0.145 ;
      RECT 4.025 0.145 4.255 1.165 ;
      RECT 7.705 0.145 7.935 1.165 ;
      RECT 11.385 0.145 11.615 1.165 ;
      RECT 14.145 0.145 14.375 1.100 ;
      RECT 16.905 0.145 17.135 1.100 ;
      RECT 24.265 0.145 24.495 1.165 ;
      RECT 28.865 0.145 29.095 1.100 ;
      RECT 30.705 0.145 30.935 1.100 ;
      RECT 2.185 0.395 2.415 1.165 ;
      RECT 6.325 0.395 7.015 0.625 ;
      RECT 21.505 0.395 21.735 1.165 ;
      RECT 23.805 0.395 24.035 0.905 ;
      RECT 25.185 0.395 25.875 0.625 ;
      RECT 0.345 0.425 0.575 1.645 ;
      RECT 1.265 0.425 1.495 1.645 ;
      RECT 4.945 0.425 5.175 0.905 ;
      RECT 5.865 0.425 6.095 1.165 ;
      RECT 10.465 0.425 10.695 0.905 ;
      RECT 12.305 0.425 12.535 0.905 ;
      RECT 22.425 0.425 22.655 1.165 ;
      RECT 6.785 0.625 7.015 1.165 ;
      RECT 25.185 0.625 25.415 1.165 ;
      RECT 3.105 0.730 3.335 1.645 ;
      RECT 8.625 0.730 8.855 0.905 ;
      RECT 13.225 0.730 13.455 0.905 ;
      RECT 15.065 0.730 15.295 0.905 ;
      RECT 15.985 0.730 16.215 2.155 ;
      RECT 17.825 0.730 18.055 0.905 ;
      RECT 18.745 0.730 18.975 0.905 ;
      RECT 19.665 0.730 19.895 1.135 ;
      RECT 20.585 0.730 20.815 1.645 ;
      RECT 23.345 0.730 23.575 0.905 ;
      RECT 26.105 0.730 26.335 1.135 ;
      RECT 27.025 0.730 27.255 1.135 ;
      RECT 27.945 0.730 28.175 1.645 ;
      RECT 29.785 0.730 30.015 0.905 ;
      RECT 3.565 0.905 3.795 2.665 ;
      RECT 4.485 0.905 5.175 1.135 ;
      RECT 8.165 0.905 8.855 1.135 ;
      RECT 10.005 0.905 10.695 1.135 ;
      RECT 12.305 0.905 12.995 1.135 ;
      RECT 13.225 0.905 13.915 1.135 ;
      RECT 15.065 0.905 15.755 1.135 ;
      RECT 17.365 0.905 18.055 1.135 ;
      RECT 18.285 0.905 18.975 1.135 ;
      RECT 23.345 0.905 24.035 1.135 ;
      RECT 29.325 0.905 30.015 1.135 ;
      RECT 4.945 1.135 5.175 1.165 ;
      RECT 10.465 1.135 10.695 1.165 ;
      RECT 12.305 1.135 12.535 1.165 ;
      RECT 17.825 1.135 18.055 1.925 ;
      RECT 18.285 1.135 18.515 1.645 ;
      RECT 0.805 1.255 1.035 2.155 ;
      RECT 1.725 1.255 1.955 1.645 ;
      RECT 5.405 1.255 5.635 1.415 ;
      RECT 6.325 1.255 6.555 1.645 ;
      RECT 19.205 1.255 19.435 1.415 ;
      RECT 20.125 1.255 20.355 1.645 ;
      RECT 21.965 1.255 22.195 1.415 ;
      RECT 22.885 1.255 23.115 1.645 ;
      RECT 26.565 1.255 26.795 1.415 ;
      RECT 27.485 1.255 27.715 1.645 ;
      RECT 4.485 1.415 4.715 1.925 ;
      RECT 5.405 1.415 6.095 1.645 ;
      RECT 7.245 1.415 7.935 1.645 ;
      RECT 8.165 1.415 8.395 3.685 ;
      RECT 10.925 1.415 11.615 1.645 ;
      RECT 11.845 1.415 12.075 1.925 ;
      RECT 13.685 1.415 14.375 1.645 ;
      RECT 14.605 1.415 14.835 1.925 ;
      RECT 16.445 1.415 17.135 1.645 ;
      RECT 17.365 1.415 17.595 3.685 ;
      RECT 18.745 1.415 19.895 1.645 ;
      RECT 21.045 1.415 22.655 1.645 ;
      RECT 23.805 1.415 24.035 1.925 ;
      RECT 24.265 1.415 24.955 1.645 ;
      RECT 25.645 1.415 27.255 1.645 ;
      RECT 29.325 1.415 30.015 1.645 ;
      RECT 30.245 1.415 30.475 2.155 ;
      RECT 5.865 1.645 6.095 1.925 ;
      RECT 7.245 1.645 7.475 2.155 ;
      RECT 10.925 1.645 11.155 2.155 ;
      RECT 13.685 1.645 13.915 2.155 ;
      RECT 16.445 1.645 16.675 2.155 ;
      RECT 19.665 1.645 19.895 1.925 ;
      RECT 21.045 1.645 21.275 2.155 ;
      RECT 22.425 1.645 22.655 1.925 ;
      RECT 24.725 1.645 24.955 2.155 ;
      RECT 25.645 1.645 25.875 2.155 ;
      RECT 27.025 1.645 27.255 1.925 ;
      RECT 29.325 1.645 29.555 2.155 ;
      RECT 1.725 1.925 2.415 2.155 ;
      RECT 2.645 1.925 2.875 2.435 ;
      RECT 4.025 1.925 4.715 2.155 ;
      RECT 5.405 1.925 5.635 2.435 ;
      RECT 5.865 1.925 6.555 2.155 ;
      RECT 8.625 1.925 9.315 2.155 ;
      RECT 11.385 1.925 12.075 2.155 ;
      RECT 14.145 1.925 14.835 2.155 ;
      RECT 17.825 1.925 18.515 2.155 ;
      RECT 18.745 1.925 19.435 2.155 ;
      RECT 19.665 1.925 20.355 2.155 ;
      RECT 21.965 1.925 22.195 2.435 ;
      RECT 22.425 1.925 23.115 2.155 ;
      RECT 23.805 1.925 24.495 2.155 ;
      RECT 26.565 1.925 26.795 2.435 ;
      RECT 27.025 1.925 27.715 2.155 ;
      RECT 1.725 2.155 1.955 2.945 ;
      RECT 6.325 2.155 6.555 2.435 ;
      RECT 9.085 2.155 9.315 2.435 ;
      RECT 18.285 2.155 18.515 2.435 ;
      RECT 19.205 2.155 19.435 2.435 ;
      RECT 20.125 2.155 20.355 2.435 ;
      RECT 22.885 2.155 23.115 2.435 ;
      RECT 27.485 2.155 27.715 2.435 ;
      RECT 2.185 2.435 2.415 3.175 ;
      RECT 4.485 2.435 5.175 2.665 ;
      RECT 5.865 2.435 6.095 3.315 ;
      RECT 9.545 2.435 9.775 3.010 ;
      RECT 13.225 2.435 13.915 2.665 ;
      RECT 15.065 2.435 15.755 2.665 ;
      RECT 15.985 2.435 16.215 3.010 ;
      RECT 17.825 2.435 18.515 2.665 ;
      RECT 18.745 2.435 18.975 3.010 ;
      RECT 20.585 2.435 20.815 3.175 ;
      RECT 21.505 2.435 21.735 3.315 ;
      RECT 22.425 2.435 22.655 3.315 ;
      RECT 24.725 2.435 24.955 2.945 ;
      RECT 26.105 2.435 26.335 3.175 ;
      RECT 27.025 2.435 27.255 3.175 ;
      RECT 30.245 2.435 30.935 2.665 ;
      RECT 6.785 2.575 7.015 2.945 ;
      RECT 3.105 2.640 3.335 2.945 ;
      RECT 4.025 2.640 4.255 3.935 ;
      RECT 7.705 2.640 7.935 3.935 ;
      RECT 8.625 2.640 8.855 2.945 ;
      RECT 14.145 2.640 14.375 3.935 ;
      RECT 16.905 2.640 17.135 3.935 ;
      RECT 19.665 2.640 19.895 2.945 ;
      RECT 23.345 2.640 23.575 2.945 ;
      RECT 27.945 2.640 28.175 2.945 ;
      RECT 28.865 2.640 29.095 3.935 ;
      RECT 29.785 2.640 30.015 3.010 ;
      RECT 4.945 2.665 5.175 3.315 ;
      RECT 13.225 2.665 13.455 3.010 ;
      RECT 15.065 2.665 15.295 3.010 ;
      RECT 17.825 2.665 18.055 3.010 ;
      RECT 30.705 2.665 30.935 3.010 ;
      RECT 10.465 2.745 10.695 2.945 ;
      RECT 11.385 2.745 11.615 3.935 ;
      RECT 12.305 2.745 12.535 2.945 ;
      RECT 24.265 2.745 24.495 3.935 ;
      RECT 25.185 2.745 25.415 2.945 ;
      RECT 1.265 2.945 1.955 3.175 ;
      RECT 3.105 2.945 3.795 3.175 ;
      RECT 6.785 2.945 7.475 3.175 ;
      RECT 8.625 2.945 9.315 3.175 ;
      RECT 10.465 2.945 11.155 3.175 ;
      RECT 12.305 2.945 12.995 3.175 ;
      RECT 19.665 2.945 20.355 3.175 ;
      RECT 21.045 2.945 21.275 3.455 ;
      RECT 23.345 2.945 24.035 3.175 ;
      RECT 24.725 2.945 25.415 3.175 ;
      RECT 27.945 2.945 28.635 3.175 ;
      RECT 6.785 3.175 7.015 3.315 ;
      RECT 10.465 3.175 10.695 3.485 ;
      RECT 12.305 3.175 12.535 3.485 ;
      RECT 20.125 3.175 20.355 3.455 ;
      RECT 25.185 3.175 25.415 3.455 ;
      RECT 20.125 3.455 21.275 3.685 ;
      RECT 25.185 3.455 25.875 3.685 ;
      RECT 0.000 3.935 31.280 4.225 ;
    LAYER met1 ;
      RECT 1.695 0.335 1.985 1.695 ;
      RECT 2.155 0.335 2.445 1.185 ;
      RECT 7.215 0.335 7.505 0.365 ;
      RECT 7.675 0.335 7.965 0.365 ;
      RECT 17.795 0.335 18.085 0.365 ;
      RECT 18.255 0.335 18.545 0.365 ;
      RECT 21.935 0.335 22.225 0.365 ;
      RECT 22.395 0.335 22.685 0.365 ;
      RECT 29.295 0.335 29.585 0.365 ;
      RECT 29.755 0.335 30.045 0.365 ;
      RECT 6.295 0.345 6.585 0.365 ;
      RECT 6.755 0.345 7.045 0.365 ;
      RECT 21.475 0.345 21.765 3.225 ;
      RECT 23.775 0.345 24.065 0.875 ;
      RECT 25.155 0.345 25.445 0.365 ;
      RECT 25.615 0.345 25.905 0.365 ;
      RECT 2.615 0.365 7.045 0.655 ;
      RECT 7.215 0.365 7.965 0.655 ;
      RECT 8.595 0.365 9.805 0.655 ;
      RECT 17.795 0.365 18.545 0.655 ;
      RECT 19.635 0.365 21.305 0.655 ;
      RECT 21.935 0.365 22.685 0.655 ;
      RECT 25.155 0.365 25.905 0.655 ;
      RECT 29.295 0.365 30.045 0.655 ;
      RECT 2.615 0.655 2.905 1.385 ;
      RECT 6.295 0.655 6.585 0.675 ;
      RECT 6.755 0.655 7.045 0.675 ;
      RECT 7.215 0.655 7.505 1.385 ;
      RECT 7.675 0.655 7.965 0.685 ;
      RECT 8.595 0.655 8.885 0.875 ;
      RECT 9.515 0.655 9.805 1.895 ;
      RECT 17.795 0.655 18.085 0.875 ;
      RECT 18.255 0.655 18.545 0.685 ;
      RECT 19.635 0.655 19.925 1.185 ;
      RECT 21.015 0.655 21.305 3.735 ;
      RECT 21.935 0.655 22.225 1.385 ;
      RECT 22.395 0.655 22.685 0.685 ;
      RECT 25.155 0.655 25.445 0.675 ;
      RECT 25.615 0.655 25.905 3.425 ;
      RECT 29.295 0.655 29.585 0.685 ;
      RECT 29.755 0.655 30.045 0.875 ;
      RECT 5.375 0.845 5.665 1.385 ;
      RECT 9.055 0.845 9.345 1.895 ;
      RECT 10.895 0.845 11.185 0.875 ;
      RECT 11.355 0.845 11.645 0.875 ;
      RECT 18.715 0.845 19.005 1.695 ;
      RECT 26.995 0.845 27.285 0.875 ;
      RECT 27.455 0.845 27.745 0.875 ;
      RECT 28.375 0.845 28.665 0.875 ;
      RECT 28.835 0.845 29.125 0.875 ;
      RECT 30.215 0.845 30.505 2.205 ;
      RECT 30.675 0.845 30.965 2.405 ;
      RECT 0.315 0.855 0.605 2.405 ;
      RECT 1.235 0.855 1.525 1.705 ;
      RECT 3.075 0.855 3.365 1.385 ;
      RECT 3.535 0.855 3.825 0.875 ;
      RECT 4.455 0.855 4.745 0.875 ;
      RECT 4.915 0.855 5.205 0.875 ;
      RECT 5.835 0.855 6.125 0.875 ;
      RECT 8.135 0.855 8.425 0.875 ;
      RECT 9.975 0.855 10.265 0.875 ;
      RECT 10.435 0.855 10.725 0.875 ;
      RECT 12.275 0.855 12.565 0.875 ;
      RECT 12.735 0.855 13.025 0.875 ;
      RECT 13.195 0.855 13.485 0.875 ;
      RECT 13.655 0.855 13.945 0.875 ;
      RECT 15.035 0.855 15.325 0.875 ;
      RECT 15.495 0.855 15.785 0.875 ;
      RECT 17.335 0.855 17.625 0.875 ;
      RECT 18.255 0.855 18.545 2.405 ;
      RECT 20.555 0.855 20.845 3.425 ;
      RECT 22.395 0.855 22.685 0.875 ;
      RECT 26.075 0.855 26.365 3.225 ;
      RECT 27.915 0.855 28.205 1.895 ;
      RECT 29.295 0.855 29.585 0.875 ;
      RECT 3.535 0.875 5.205 1.165 ;
      RECT 5.835 0.875 7.045 1.165 ;
      RECT 8.135 0.875 8.885 1.165 ;
      RECT 9.975 0.875 10.725 1.165 ;
      RECT 10.895 0.875 11.645 1.165 ;
      RECT 12.275 0.875 13.025 1.165 ;
      RECT 13.195 0.875 13.945 1.165 ;
      RECT 15.035 0.875 15.785 1.165 ;
      RECT 17.335 0.875 18.085 1.165 ;
      RECT 22.395 0.875 23.605 1.165 ;
      RECT 23.775 0.875 25.445 1.165 ;
      RECT 26.995 0.875 27.745 1.165 ;
      RECT 28.375 0.875 29.125 1.165 ;
      RECT 29.295 0.875 30.045 1.165 ;
      RECT 3.535 1.165 3.825 1.185 ;
      RECT 4.455 1.165 4.745 1.185 ;
      RECT 4.915 1.165 5.205 1.185 ;
      RECT 5.835 1.165 6.125 1.185 ;
      RECT 6.755 1.165 7.045 2.405 ;
      RECT 8.135 1.165 8.425 1.185 ;
      RECT 8.595 1.165 8.885 1.185 ;
      RECT 9.975 1.165 10.265 1.185 ;
      RECT 10.435 1.165 10.725 1.385 ;
      RECT 10.895 1.165 11.185 1.385 ;
      RECT 11.355 1.165 11.645 1.195 ;
      RECT 12.275 1.165 12.565 2.915 ;
      RECT 12.735 1.165 13.025 1.185 ;
      RECT 13.195 1.165 13.485 1.895 ;
      RECT 13.655 1.165 13.945 1.185 ;
      RECT 15.035 1.165 15.325 1.385 ;
      RECT 15.495 1.165 15.785 1.185 ;
      RECT 17.335 1.165 17.625 1.185 ;
      RECT 17.795 1.165 18.085 1.185 ;
      RECT 22.395 1.165 22.685 1.185 ;
      RECT 23.315 1.165 23.605 1.385 ;
      RECT 23.775 1.165 24.065 1.185 ;
      RECT 25.155 1.165 25.445 2.915 ;
      RECT 26.995 1.165 27.285 1.195 ;
      RECT 27.455 1.165 27.745 1.195 ;
      RECT 28.375 1.165 28.665 2.405 ;
      RECT 28.835 1.165 29.125 1.195 ;
      RECT 29.295 1.165 29.585 1.185 ;
      RECT 29.755 1.165 30.045 1.185 ;
      RECT 6.295 1.355 6.585 1.895 ;
      RECT 9.975 1.355 10.265 1.385 ;
      RECT 13.655 1.355 13.945 1.385 ;
      RECT 14.115 1.355 14.405 1.385 ;
      RECT 19.175 1.355 19.465 1.385 ;
      RECT 19.635 1.355 19.925 1.385 ;
      RECT 29.295 1.355 29.585 1.385 ;
      RECT 29.755 1.355 30.045 1.385 ;
      RECT 0.775 1.365 1.065 2.215 ;
      RECT 5.835 1.365 6.125 1.385 ;
      RECT 7.675 1.365 7.965 1.385 ;
      RECT 11.355 1.365 11.645 1.385 ;
      RECT 16.415 1.365 16.705 1.385 ;
      RECT 16.875 1.365 17.165 1.385 ;
      RECT 20.095 1.365 20.385 1.385 ;
      RECT 22.855 1.365 23.145 1.385 ;
      RECT 24.235 1.365 24.525 1.385 ;
      RECT 24.695 1.365 24.985 1.385 ;
      RECT 27.455 1.365 27.745 1.385 ;
      RECT 2.155 1.385 2.905 1.675 ;
      RECT 3.075 1.385 5.205 1.675 ;
      RECT 5.375 1.385 6.125 1.675 ;
      RECT 7.215 1.385 7.965 1.675 ;
      RECT 9.975 1.385 10.725 1.675 ;
      RECT 10.895 1.385 11.645 1.675 ;
      RECT 13.655 1.385 14.405 1.675 ;
      RECT 15.035 1.385 17.165 1.675 ;
      RECT 19.175 1.385 20.385 1.675 ;
      RECT 21.935 1.385 23.145 1.675 ;
      RECT 23.315 1.385 24.985 1.675 ;
      RECT 26.535 1.385 27.745 1.675 ;
      RECT 29.295 1.385 30.045 1.675 ;
      RECT 2.155 1.675 2.445 1.895 ;
      RECT 3.075 1.675 3.365 1.695 ;
      RECT 4.915 1.675 5.205 2.915 ;
      RECT 5.375 1.675 5.665 1.695 ;
      RECT 5.835 1.675 6.125 1.695 ;
      RECT 7.215 1.675 7.505 2.405 ;
      RECT 7.675 1.675 7.965 1.695 ;
      RECT 9.975 1.675 10.265 1.705 ;
      RECT 10.435 1.675 10.725 2.915 ;
      RECT 10.895 1.675 11.185 1.695 ;
      RECT 11.355 1.675 11.645 1.695 ;
      RECT 13.655 1.675 13.945 1.705 ;
      RECT 14.115 1.675 14.405 1.705 ;
      RECT 15.035 1.675 15.325 2.405 ;
      RECT 16.415 1.675 16.705 2.405 ;
      RECT 16.875 1.675 17.165 1.695 ;
      RECT 19.175 1.675 19.465 1.895 ;
      RECT 19.635 1.675 19.925 1.705 ;
      RECT 20.095 1.675 20.385 1.695 ;
      RECT 21.935 1.675 22.225 2.205 ;
      RECT 22.855 1.675 23.145 1.695 ;
      RECT 23.315 1.675 23.605 2.405 ;
      RECT 24.235 1.675 24.525 1.695 ;
      RECT 24.695 1.675 24.985 2.215 ;
      RECT 26.535 1.675 26.825 2.725 ;
      RECT 27.455 1.675 27.745 1.695 ;
      RECT 29.295 1.675 29.585 1.705 ;
      RECT 29.755 1.675 30.045 1.705 ;
      RECT 2.615 1.865 2.905 2.215 ;
      RECT 5.375 1.865 5.665 1.895 ;
      RECT 26.995 1.865 27.285 3.225 ;
      RECT 27.455 1.865 27.745 1.895 ;
      RECT 1.695 1.875 1.985 1.895 ;
      RECT 3.995 1.875 4.285 1.895 ;
      RECT 4.455 1.875 4.745 1.895 ;
      RECT 8.595 1.875 8.885 1.895 ;
      RECT 11.355 1.875 11.645 1.895 ;
      RECT 11.815 1.875 12.105 1.895 ;
      RECT 14.115 1.875 14.405 1.895 ;
      RECT 14.575 1.875 14.865 1.895 ;
      RECT 15.955 1.875 16.245 3.425 ;
      RECT 18.715 1.875 19.005 1.895 ;
      RECT 23.775 1.875 24.065 1.895 ;
      RECT 24.235 1.875 24.525 1.895 ;
      RECT 1.695 1.895 2.445 2.185 ;
      RECT 3.075 1.895 4.745 2.185 ;
      RECT 5.375 1.895 6.585 2.185 ;
      RECT 8.595 1.895 9.345 2.185 ;
      RECT 9.515 1.895 10.265 2.185 ;
      RECT 11.355 1.895 12.105 2.185 ;
      RECT 13.195 1.895 14.865 2.185 ;
      RECT 18.715 1.895 19.465 2.185 ;
      RECT 23.775 1.895 24.525 2.185 ;
      RECT 27.455 1.895 28.205 2.185 ;
      RECT 1.695 2.185 1.985 2.205 ;
      RECT 2.155 2.185 2.445 2.205 ;
      RECT 3.075 2.185 3.365 2.405 ;
      RECT 3.995 2.185 4.285 2.205 ;
      RECT 4.455 2.185 4.745 2.205 ;
      RECT 5.375 2.185 5.665 2.725 ;
      RECT 8.595 2.185 8.885 2.205 ;
      RECT 9.055 2.185 9.345 2.205 ;
      RECT 9.975 2.185 10.265 2.915 ;
      RECT 11.355 2.185 11.645 2.205 ;
      RECT 11.815 2.185 12.105 2.405 ;
      RECT 13.195 2.185 13.485 2.405 ;
      RECT 14.115 2.185 14.405 2.205 ;
      RECT 14.575 2.185 14.865 2.205 ;
      RECT 18.715 2.185 19.005 2.205 ;
      RECT 19.175 2.185 19.465 2.205 ;
      RECT 23.775 2.185 24.065 2.205 ;
      RECT 24.235 2.185 24.525 2.405 ;
      RECT 27.455 2.185 27.745 2.215 ;
      RECT 27.915 2.185 28.205 2.915 ;
      RECT 11.355 2.375 11.645 2.405 ;
      RECT 28.835 2.375 29.125 2.405 ;
      RECT 2.155 2.385 2.445 2.405 ;
      RECT 3.535 2.385 3.825 2.405 ;
      RECT 4.455 2.385 4.745 2.405 ;
      RECT 5.835 2.385 6.125 2.405 ;
      RECT 9.515 2.385 9.805 2.405 ;
      RECT 13.655 2.385 13.945 2.405 ;
      RECT 15.495 2.385 15.785 2.405 ;
      RECT 18.715 2.385 19.005 2.405 ;
      RECT 22.395 2.385 22.685 2.405 ;
      RECT 24.695 2.385 24.985 2.405 ;
      RECT 30.215 2.385 30.505 2.405 ;
      RECT 0.315 2.405 3.365 2.695 ;
      RECT 3.535 2.405 4.745 2.695 ;
      RECT 5.835 2.405 7.045 2.695 ;
      RECT 7.215 2.405 9.805 2.695 ;
      RECT 11.355 2.405 12.105 2.695 ;
      RECT 13.195 2.405 13.945 2.695 ;
      RECT 15.035 2.405 15.785 2.695 ;
      RECT 16.415 2.405 19.005 2.695 ;
      RECT 22.395 2.405 23.605 2.695 ;
      RECT 24.235 2.405 24.985 2.695 ;
      RECT 28.375 2.405 29.125 2.695 ;
      RECT 30.215 2.405 30.965 2.695 ;
      RECT 2.155 2.695 2.445 3.225 ;
      RECT 3.535 2.695 3.825 2.715 ;
      RECT 4.455 2.695 4.745 2.715 ;
      RECT 5.835 2.695 6.125 3.225 ;
      RECT 6.755 2.695 7.045 2.725 ;
      RECT 9.515 2.695 9.805 2.715 ;
      RECT 11.355 2.695 11.645 2.725 ;
      RECT 11.815 2.695 12.105 2.725 ;
      RECT 13.195 2.695 13.485 2.715 ;
      RECT 13.655 2.695 13.945 2.715 ;
      RECT 15.035 2.695 15.325 2.715 ;
      RECT 15.495 2.695 15.785 2.715 ;
      RECT 18.715 2.695 19.005 2.715 ;
      RECT 22.395 2.695 22.685 3.225 ;
      RECT 24.695 2.695 24.985 2.715 ;
      RECT 28.375 2.695 28.665 2.725 ;
      RECT 28.835 2.695 29.125 2.725 ;
      RECT 30.215 2.695 30.505 2.715 ;
      RECT 30.675 2.695 30.965 2.715 ;
      RECT 1.235 2.885 1.525 2.915 ;
      RECT 1.695 2.885 1.985 2.915 ;
      RECT 6.295 2.885 6.585 2.915 ;
      RECT 12.735 2.885 13.025 2.915 ;
      RECT 27.455 2.885 27.745 2.915 ;
      RECT 3.075 2.895 3.365 2.915 ;
      RECT 3.535 2.895 3.825 2.915 ;
      RECT 6.755 2.895 7.045 2.915 ;
      RECT 7.215 2.895 7.505 2.915 ;
      RECT 8.135 2.895 8.425 2.915 ;
      RECT 8.595 2.895 8.885 2.915 ;
      RECT 9.055 2.895 9.345 2.915 ;
      RECT 10.895 2.895 11.185 2.915 ;
      RECT 17.335 2.895 17.625 2.915 ;
      RECT 19.635 2.895 19.925 2.915 ;
      RECT 20.095 2.895 20.385 2.915 ;
      RECT 23.315 2.895 23.605 2.915 ;
      RECT 23.775 2.895 24.065 2.915 ;
      RECT 28.375 2.895 28.665 2.915 ;
      RECT 1.235 2.915 1.985 3.205 ;
      RECT 3.075 2.915 5.205 3.205 ;
      RECT 6.295 2.915 8.425 3.205 ;
      RECT 8.595 2.915 10.265 3.205 ;
      RECT 10.435 2.915 11.185 3.205 ;
      RECT 12.275 2.915 13.025 3.205 ;
      RECT 17.335 2.915 20.385 3.205 ;
      RECT 23.315 2.915 25.445 3.205 ;
      RECT 27.455 2.915 28.665 3.205 ;
      RECT 1.235 3.205 1.525 3.235 ;
      RECT 1.695 3.205 1.985 3.235 ;
      RECT 3.075 3.205 3.365 3.225 ;
      RECT 3.535 3.205 3.825 3.225 ;
      RECT 6.295 3.205 6.585 3.745 ;
      RECT 6.755 3.205 7.045 3.225 ;
      RECT 7.215 3.205 7.505 3.225 ;
      RECT 8.135 3.205 8.425 3.735 ;
      RECT 8.595 3.205 8.885 3.225 ;
      RECT 9.055 3.205 9.345 3.225 ;
      RECT 10.435 3.205 10.725 3.225 ;
      RECT 10.895 3.205 11.185 3.225 ;
      RECT 12.275 3.205 12.565 3.235 ;
      RECT 12.735 3.205 13.025 3.235 ;
      RECT 17.335 3.205 17.625 3.735 ;
      RECT 19.635 3.205 19.925 3.225 ;
      RECT 20.095 3.205 20.385 3.225 ;
      RECT 23.315 3.205 23.605 3.225 ;
      RECT 23.775 3.205 24.065 3.225 ;
      RECT 27.455 3.205 27.745 3.235 ;
      RECT 27.915 3.205 28.205 3.235 ;
      RECT 28.375 3.205 28.665 3.225 ;
      RECT 16.415 3.395 16.705 3.425 ;
      RECT 20.095 3.395 20.385 3.425 ;
      RECT 25.155 3.405 25.445 3.425 ;
      RECT 15.955 3.425 16.705 3.715 ;
      RECT 20.095 3.425 20.845 3.715 ;
      RECT 25.155 3.425 25.905 3.715 ;
      RECT 15.955 3.715 16.245 3.745 ;
      RECT 16.415 3.715 16.705 3.745 ;
      RECT 20.095 3.715 20.385 3.745 ;
      RECT 20.555 3.715 20.845 3.745 ;
      RECT 25.155 3.715 25.445 3.735 ;
      RECT 25.615 3.715 25.905 3.735 ;
    LAYER met2 ;
      RECT 1.695 0.335 1.985 0.875 ;
      RECT 2.155 0.335 2.445 0.365 ;
      RECT 7.215 0.335 7.505 0.365 ;
      RECT 7.675 0.335 7.965 0.365 ;
      RECT 17.795 0.335 18.085 0.365 ;
      RECT 18.255 0.335 18.545 0.365 ;
      RECT 21.935 0.335 22.225 0.365 ;
      RECT 22.395 0.335 22.685 0.365 ;
      RECT 29.295 0.335 29.585 0.365 ;
      RECT 29.755 0.335 30.045 0.365 ;
      RECT 2.155 0.365 7.965 0.655 ;
      RECT 17.795 0.365 22.685 0.655 ;
      RECT 29.295 0.365 30.965 0.655 ;
      RECT 2.155 0.655 2.445 0.685 ;
      RECT 7.215 0.655 7.505 0.685 ;
      RECT 7.675 0.655 7.965 0.685 ;
      RECT 17.795 0.655 18.085 0.685 ;
      RECT 18.255 0.655 18.545 0.685 ;
      RECT 21.935 0.655 22.225 0.685 ;
      RECT 22.395 0.655 22.685 0.685 ;
      RECT 29.295 0.655 29.585 0.685 ;
      RECT 29.755 0.655 30.045 0.685 ;
      RECT 30.675 0.655 30.965 0.875 ;
      RECT 5.375 0.845 5.665 0.875 ;
      RECT 9.055 0.845 9.345 0.875 ;
      RECT 10.895 0.845 11.185 0.875 ;
      RECT 11.355 0.845 11.645 0.875 ;
      RECT 18.715 0.845 19.005 0.875 ;
      RECT 21.015 0.845 21.305 1.385 ;
      RECT 26.995 0.845 27.285 0.875 ;
      RECT 27.455 0.845 27.745 0.875 ;
      RECT 28.375 0.845 28.665 0.875 ;
      RECT 28.835 0.845 29.125 0.875 ;
      RECT 30.215 0.845 30.505 0.875 ;
      RECT 0.605 0.875 19.005 1.165 ;
      RECT 26.995 0.875 30.505 1.165 ;
      RECT 1.695 1.165 1.985 1.195 ;
      RECT 5.375 1.165 5.665 1.195 ;
      RECT 9.055 1.165 9.345 1.195 ;
      RECT 10.895 1.165 11.185 1.195 ;
      RECT 11.355 1.165 11.645 1.195 ;
      RECT 18.715 1.165 19.005 1.195 ;
      RECT 26.995 1.165 27.285 1.195 ;
      RECT 27.455 1.165 27.745 1.195 ;
      RECT 28.375 1.165 28.665 1.195 ;
      RECT 28.835 1.165 29.125 1.195 ;
      RECT 30.215 1.165 30.505 1.705 ;
      RECT 30.675 1.165 30.965 1.705 ;
      RECT 1.235 1.355 1.525 1.385 ;
      RECT 6.295 1.355 6.585 1.385 ;
      RECT 9.975 1.355 10.265 1.385 ;
      RECT 10.435 1.355 10.725 1.385 ;
      RECT 13.655 1.355 13.945 1.385 ;
      RECT 14.115 1.355 14.405 1.385 ;
      RECT 19.175 1.355 19.465 1.385 ;
      RECT 19.635 1.355 19.925 1.385 ;
      RECT 29.295 1.355 29.585 1.385 ;
      RECT 29.755 1.355 30.045 1.385 ;
      RECT 0.315 1.385 6.125 1.675 ;
      RECT 6.295 1.385 19.925 1.675 ;
      RECT 21.015 1.385 30.045 1.675 ;
      RECT 0.315 1.675 0.605 1.895 ;
      RECT 1.235 1.675 1.525 1.705 ;
      RECT 5.835 1.675 6.125 1.895 ;
      RECT 6.295 1.675 6.585 1.705 ;
      RECT 9.975 1.675 10.265 1.705 ;
      RECT 10.435 1.675 10.725 1.705 ;
      RECT 13.655 1.675 13.945 1.705 ;
      RECT 14.115 1.675 14.405 1.705 ;
      RECT 19.175 1.675 19.465 1.705 ;
      RECT 19.635 1.675 19.925 1.705 ;
      RECT 21.015 1.675 21.305 1.705 ;
      RECT 29.295 1.675 29.585 1.705 ;
      RECT 29.755 1.675 30.045 1.705 ;
      RECT 0.775 1.865 1.065 1.895 ;
      RECT 2.615 1.865 2.905 1.895 ;
      RECT 5.375 1.865 5.665 1.895 ;
      RECT 21.475 1.865 21.765 1.895 ;
      RECT 24.695 1.865 24.985 1.895 ;
      RECT 26.535 1.865 26.825 1.895 ;
      RECT 26.995 1.865 27.285 2.405 ;
      RECT 27.455 1.865 27.745 1.895 ;
      RECT 27.915 1.865 28.205 1.895 ;
      RECT 0.775 1.895 5.665 2.185 ;
      RECT 5.835 1.895 21.765 2.185 ;
      RECT 24.695 1.895 26.825 2.185 ;
      RECT 27.455 1.895 30.675 2.185 ;
      RECT 0.775 2.185 1.065 2.215 ;
      RECT 2.615 2.185 2.905 2.215 ;
      RECT 5.375 2.185 5.665 2.725 ;
      RECT 21.475 2.185 21.765 2.215 ;
      RECT 24.695 2.185 24.985 2.215 ;
      RECT 26.535 2.185 26.825 2.725 ;
      RECT 27.455 2.185 27.745 2.215 ;
      RECT 27.915 2.185 28.205 2.215 ;
      RECT 6.755 2.375 7.045 2.405 ;
      RECT 11.355 2.375 11.645 2.405 ;
      RECT 11.815 2.375 12.105 2.405 ;
      RECT 26.075 2.375 26.365 2.405 ;
      RECT 28.375 2.375 28.665 2.405 ;
      RECT 28.835 2.375 29.125 2.405 ;
      RECT 6.755 2.405 26.365 2.695 ;
      RECT 26.995 2.405 29.125 2.695 ;
      RECT 6.755 2.695 7.045 2.725 ;
      RECT 11.355 2.695 11.645 2.725 ;
      RECT 11.815 2.695 12.105 2.725 ;
      RECT 26.075 2.695 26.365 2.725 ;
      RECT 26.995 2.695 27.285 2.725 ;
      RECT 28.375 2.695 28.665 2.725 ;
      RECT 28.835 2.695 29.125 2.725 ;
      RECT 1.235 2.885 1.525 2.915 ;
      RECT 1.695 2.885 1.985 2.915 ;
      RECT 6.295 2.885 6.585 2.915 ;
      RECT 12.275 2.885 12.565 2.915 ;
      RECT 12.735 2.885 13.025 2.915 ;
      RECT 27.455 2.885 27.745 2.915 ;
      RECT 27.915 2.885 28.205 2.915 ;
      RECT 1.235 2.915 6.585 3.205 ;
      RECT 12.275 2.915 28.205 3.205 ;
      RECT 1.235 3.205 1.525 3.235 ;
      RECT 1.695 3.205 1.985 3.235 ;
      RECT 6.295 3.205 6.585 3.745 ;
      RECT 12.275 3.205 12.565 3.235 ;
      RECT 12.735 3.205 13.025 3.235 ;
      RECT 27.455 3.205 27.745 3.235 ;
      RECT 27.915 3.205 28.205 3.235 ;
      RECT 15.955 3.395 16.245 3.425 ;
      RECT 16.415 3.395 16.705 3.425 ;
      RECT 20.095 3.395 20.385 3.425 ;
      RECT 20.555 3.395 20.845 3.425 ;
      RECT 15.955 3.425 20.845 3.715 ;
      RECT 15.955 3.715 16.245 3.745 ;
      RECT 16.415 3.715 16.705 3.745 ;
      RECT 20.095 3.715 20.385 3.745 ;
      RECT 20.555 3.715 20.845 3.745 ;
  END
END rudet_sl__detff_monitor

END LIBRARY
