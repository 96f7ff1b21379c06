VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__detff_pedram
  CLASS CORE ;
  FOREIGN rudet_sl__detff_pedram ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.240 BY 4.080 ;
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
        RECT 11.355 1.895 12.240 2.185 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 12.240 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 12.240 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 12.240 0.145 ;
      RECT 4.945 0.145 5.175 1.165 ;
      RECT 8.625 0.145 8.855 1.165 ;
      RECT 10.465 0.145 10.695 1.165 ;
      RECT 2.185 0.395 2.415 1.165 ;
      RECT 6.785 0.395 7.015 1.165 ;
      RECT 7.705 0.395 8.395 0.625 ;
      RECT 1.265 0.425 1.495 1.645 ;
      RECT 3.105 0.425 3.335 1.645 ;
      RECT 5.865 0.425 6.095 0.905 ;
      RECT 9.545 0.425 9.775 0.905 ;
      RECT 11.385 0.425 11.615 0.905 ;
      RECT 7.705 0.625 7.935 1.165 ;
      RECT 0.345 0.730 0.575 1.645 ;
      RECT 4.025 0.730 4.255 0.905 ;
      RECT 1.725 0.905 1.955 1.415 ;
      RECT 2.645 0.905 2.875 1.645 ;
      RECT 4.025 0.905 4.715 1.135 ;
      RECT 5.405 0.905 6.095 1.135 ;
      RECT 6.325 0.905 6.555 1.645 ;
      RECT 7.245 0.905 7.475 1.415 ;
      RECT 9.545 0.905 10.235 1.135 ;
      RECT 10.925 0.905 11.615 1.135 ;
      RECT 5.865 1.135 6.095 1.165 ;
      RECT 9.545 1.135 9.775 1.165 ;
      RECT 11.385 1.135 11.615 1.165 ;
      RECT 0.805 1.415 1.035 1.925 ;
      RECT 1.725 1.415 2.415 1.645 ;
      RECT 3.565 1.415 4.255 1.645 ;
      RECT 4.945 1.415 5.635 1.645 ;
      RECT 6.785 1.415 7.475 1.645 ;
      RECT 8.165 1.415 8.395 2.665 ;
      RECT 10.005 1.415 10.695 1.645 ;
      RECT 10.925 1.415 11.155 1.925 ;
      RECT 2.185 1.645 2.415 1.925 ;
      RECT 3.565 1.645 3.795 2.155 ;
      RECT 5.405 1.645 5.635 2.155 ;
      RECT 6.785 1.645 7.015 1.925 ;
      RECT 10.005 1.645 10.235 2.155 ;
      RECT 0.345 1.925 1.035 2.155 ;
      RECT 1.725 1.925 1.955 2.665 ;
      RECT 2.185 1.925 2.875 2.155 ;
      RECT 6.325 1.925 7.015 2.155 ;
      RECT 7.245 1.925 7.935 2.155 ;
      RECT 10.465 1.925 11.155 2.155 ;
      RECT 2.645 2.155 2.875 2.665 ;
      RECT 6.325 2.155 6.555 2.665 ;
      RECT 7.245 2.155 7.475 2.435 ;
      RECT 0.345 2.435 1.035 2.665 ;
      RECT 1.265 2.435 1.495 3.315 ;
      RECT 2.185 2.435 2.415 3.315 ;
      RECT 3.105 2.435 3.795 2.665 ;
      RECT 4.025 2.435 4.715 2.665 ;
      RECT 6.785 2.435 7.015 3.315 ;
      RECT 0.345 2.665 0.575 3.010 ;
      RECT 0.805 2.665 1.035 3.175 ;
      RECT 3.105 2.665 3.335 3.315 ;
      RECT 4.025 2.665 4.255 3.010 ;
      RECT 4.945 2.745 5.175 3.935 ;
      RECT 5.865 2.745 6.095 2.945 ;
      RECT 7.705 2.745 7.935 2.945 ;
      RECT 8.625 2.745 8.855 3.935 ;
      RECT 9.545 2.745 9.775 2.945 ;
      RECT 10.465 2.745 10.695 3.935 ;
      RECT 11.385 2.745 11.615 2.945 ;
      RECT 5.405 2.945 6.095 3.175 ;
      RECT 7.705 2.945 8.395 3.175 ;
      RECT 9.545 2.945 10.235 3.175 ;
      RECT 10.925 2.945 11.615 3.175 ;
      RECT 5.865 3.175 6.095 3.485 ;
      RECT 7.705 3.175 7.935 3.485 ;
      RECT 9.545 3.175 9.775 3.485 ;
      RECT 11.385 3.175 11.615 3.485 ;
      RECT 0.000 3.935 12.240 4.225 ;
    LAYER met1 ;
      RECT 0.775 0.335 1.525 0.685 ;
      RECT 2.615 0.335 2.905 1.695 ;
      RECT 3.075 0.335 3.825 0.685 ;
      RECT 8.135 0.335 8.885 0.345 ;
      RECT 2.155 0.345 2.445 3.225 ;
      RECT 6.755 0.345 7.045 2.375 ;
      RECT 7.675 0.345 8.885 0.675 ;
      RECT 8.135 0.675 8.885 0.685 ;
      RECT 0.775 0.685 1.065 3.225 ;
      RECT 3.535 0.685 3.825 1.365 ;
      RECT 8.595 0.685 8.885 2.885 ;
      RECT 0.315 0.845 0.605 1.705 ;
      RECT 1.695 0.845 1.985 1.695 ;
      RECT 3.995 0.845 4.745 1.195 ;
      RECT 6.295 0.845 6.585 1.705 ;
      RECT 7.675 0.845 7.965 1.875 ;
      RECT 9.055 0.845 9.805 0.855 ;
      RECT 1.235 0.855 1.525 3.225 ;
      RECT 3.075 0.855 3.365 1.865 ;
      RECT 5.375 0.855 6.125 1.185 ;
      RECT 7.215 0.855 7.505 1.705 ;
      RECT 9.055 0.855 10.265 1.185 ;
      RECT 10.895 0.855 11.645 1.185 ;
      RECT 5.835 1.185 6.125 2.895 ;
      RECT 9.055 1.185 9.805 1.195 ;
      RECT 11.355 1.185 11.645 2.895 ;
      RECT 9.515 1.195 9.805 2.895 ;
      RECT 5.375 1.355 5.665 1.365 ;
      RECT 9.975 1.355 10.725 1.705 ;
      RECT 3.535 1.365 4.285 1.695 ;
      RECT 4.915 1.365 5.665 1.695 ;
      RECT 5.375 1.695 5.665 1.705 ;
      RECT 2.615 1.865 2.905 2.725 ;
      RECT 3.075 1.865 3.825 2.715 ;
      RECT 8.135 1.865 8.425 2.715 ;
      RECT 0.315 1.875 0.605 3.745 ;
      RECT 1.695 1.875 1.985 2.725 ;
      RECT 6.295 1.875 6.585 3.235 ;
      RECT 7.215 1.875 7.965 2.205 ;
      RECT 10.435 1.875 11.185 2.725 ;
      RECT 3.995 2.375 4.285 2.385 ;
      RECT 6.755 2.375 7.505 2.725 ;
      RECT 3.995 2.385 4.745 2.715 ;
      RECT 3.995 2.715 4.285 2.725 ;
      RECT 6.755 2.725 7.045 3.225 ;
      RECT 7.675 2.885 7.965 2.895 ;
      RECT 8.595 2.885 9.345 2.895 ;
      RECT 5.375 2.895 6.125 3.225 ;
      RECT 7.675 2.895 9.345 3.225 ;
      RECT 9.515 2.895 10.265 3.225 ;
      RECT 10.895 2.895 11.645 3.225 ;
      RECT 5.835 3.225 6.125 3.235 ;
      RECT 7.675 3.225 7.965 3.235 ;
      RECT 8.595 3.225 9.345 3.235 ;
    LAYER met2 ;
      RECT 0.775 0.335 1.525 0.365 ;
      RECT 2.615 0.335 2.905 0.365 ;
      RECT 3.075 0.335 3.825 0.365 ;
      RECT 8.135 0.335 8.885 0.365 ;
      RECT 0.775 0.365 2.905 0.655 ;
      RECT 3.075 0.365 8.885 0.655 ;
      RECT 0.775 0.655 1.525 0.685 ;
      RECT 2.615 0.655 2.905 0.875 ;
      RECT 3.075 0.655 3.825 0.685 ;
      RECT 8.135 0.655 8.885 0.685 ;
      RECT 0.315 0.845 0.605 0.875 ;
      RECT 1.695 0.845 1.985 0.875 ;
      RECT 3.995 0.845 4.745 0.875 ;
      RECT 6.295 0.845 6.585 0.875 ;
      RECT 7.675 0.845 7.965 0.875 ;
      RECT 9.055 0.845 9.805 0.875 ;
      RECT 0.605 0.875 1.985 1.165 ;
      RECT 2.615 0.875 9.805 1.165 ;
      RECT 0.315 1.165 0.605 1.705 ;
      RECT 1.695 1.165 1.985 1.195 ;
      RECT 2.615 1.165 2.905 1.195 ;
      RECT 3.995 1.165 4.745 1.195 ;
      RECT 6.295 1.165 6.585 1.705 ;
      RECT 7.675 1.165 7.965 1.195 ;
      RECT 9.055 1.165 9.805 1.195 ;
      RECT 1.235 1.355 1.525 1.385 ;
      RECT 5.375 1.355 5.665 1.385 ;
      RECT 7.215 1.355 7.505 1.385 ;
      RECT 9.975 1.355 10.725 1.385 ;
      RECT 1.235 1.385 5.665 1.675 ;
      RECT 7.215 1.385 10.725 1.675 ;
      RECT 1.235 1.675 1.525 1.705 ;
      RECT 5.375 1.675 5.665 1.705 ;
      RECT 7.215 1.675 7.505 1.705 ;
      RECT 9.975 1.675 10.725 1.705 ;
      RECT 2.155 1.865 2.445 1.895 ;
      RECT 2.615 1.865 2.905 2.405 ;
      RECT 3.075 1.865 3.825 1.895 ;
      RECT 8.135 1.865 8.425 1.895 ;
      RECT 11.355 1.865 11.645 1.895 ;
      RECT 0.605 1.895 2.445 2.185 ;
      RECT 3.075 1.895 8.425 2.185 ;
      RECT 2.155 2.185 2.445 2.725 ;
      RECT 3.075 2.185 3.825 2.215 ;
      RECT 8.135 2.185 8.425 2.215 ;
      RECT 11.355 2.185 11.645 2.725 ;
      RECT 0.775 2.375 1.065 2.405 ;
      RECT 1.695 2.375 1.985 2.405 ;
      RECT 3.995 2.375 4.285 2.405 ;
      RECT 6.295 2.375 6.585 2.405 ;
      RECT 6.755 2.375 7.505 2.405 ;
      RECT 10.435 2.375 11.185 2.405 ;
      RECT 0.775 2.405 1.985 2.695 ;
      RECT 2.615 2.405 6.585 2.695 ;
      RECT 6.755 2.405 11.185 2.695 ;
      RECT 0.775 2.695 1.065 2.725 ;
      RECT 1.695 2.695 1.985 2.725 ;
      RECT 2.615 2.695 2.905 2.725 ;
      RECT 3.995 2.695 4.285 2.725 ;
      RECT 6.295 2.695 6.585 3.235 ;
      RECT 6.755 2.695 7.505 2.725 ;
      RECT 10.435 2.695 11.185 2.725 ;
      RECT 0.315 2.885 0.605 2.915 ;
      RECT 5.835 2.885 6.125 2.915 ;
      RECT 7.675 2.885 7.965 2.915 ;
      RECT 8.595 2.885 9.345 2.915 ;
      RECT 0.315 2.915 6.125 3.205 ;
      RECT 7.675 2.915 9.345 3.205 ;
      RECT 0.315 3.205 0.605 3.745 ;
      RECT 5.835 3.205 6.125 3.235 ;
      RECT 7.675 3.205 7.965 3.235 ;
      RECT 8.595 3.205 9.345 3.235 ;
  END
END rudet_sl__detff_pedram

END LIBRARY
