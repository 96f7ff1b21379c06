VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__detff_hossain
  CLASS CORE ;
  FOREIGN rudet_sl__detff_hossain ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.920 BY 4.080 ;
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
        RECT 12.275 1.895 12.920 2.185 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 12.920 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 12.920 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 12.920 0.145 ;
      RECT 4.025 0.145 4.255 1.165 ;
      RECT 7.705 0.145 7.935 1.165 ;
      RECT 11.385 0.145 11.615 1.165 ;
      RECT 0.345 0.425 0.575 1.645 ;
      RECT 1.265 0.425 1.495 1.645 ;
      RECT 2.185 0.425 2.415 0.905 ;
      RECT 4.945 0.425 5.175 0.905 ;
      RECT 5.865 0.425 6.095 1.645 ;
      RECT 6.785 0.425 7.015 1.645 ;
      RECT 10.465 0.425 10.695 0.905 ;
      RECT 12.305 0.425 12.535 0.905 ;
      RECT 3.105 0.730 3.335 0.905 ;
      RECT 8.625 0.730 8.855 0.905 ;
      RECT 2.185 0.905 2.875 1.135 ;
      RECT 3.105 0.905 3.795 1.135 ;
      RECT 4.485 0.905 5.175 1.135 ;
      RECT 8.165 0.905 8.855 1.135 ;
      RECT 10.465 0.905 11.155 1.135 ;
      RECT 11.845 0.905 12.535 1.135 ;
      RECT 2.185 1.135 2.415 1.165 ;
      RECT 4.945 1.135 5.175 1.165 ;
      RECT 10.465 1.135 10.695 1.165 ;
      RECT 12.305 1.135 12.535 1.165 ;
      RECT 0.805 1.255 1.035 1.925 ;
      RECT 1.725 1.255 1.955 1.415 ;
      RECT 5.405 1.255 5.635 2.155 ;
      RECT 6.325 1.255 6.555 2.155 ;
      RECT 1.725 1.415 2.415 1.645 ;
      RECT 3.565 1.415 4.255 1.645 ;
      RECT 4.485 1.415 4.715 1.925 ;
      RECT 7.245 1.415 7.935 1.645 ;
      RECT 8.165 1.415 8.395 1.925 ;
      RECT 10.925 1.415 11.155 1.925 ;
      RECT 11.385 1.415 12.075 1.645 ;
      RECT 3.565 1.645 3.795 2.155 ;
      RECT 7.245 1.645 7.475 2.155 ;
      RECT 11.845 1.645 12.075 2.155 ;
      RECT 0.805 1.925 2.875 2.155 ;
      RECT 4.025 1.925 4.715 2.155 ;
      RECT 7.705 1.925 8.395 2.155 ;
      RECT 9.085 1.925 11.155 2.155 ;
      RECT 2.645 2.155 2.875 2.665 ;
      RECT 9.085 2.155 9.315 2.665 ;
      RECT 0.345 2.435 2.415 2.665 ;
      RECT 3.105 2.435 3.795 2.665 ;
      RECT 4.945 2.435 5.635 2.665 ;
      RECT 6.785 2.435 7.475 2.665 ;
      RECT 8.165 2.435 8.855 2.665 ;
      RECT 9.545 2.435 10.235 2.665 ;
      RECT 11.845 2.435 12.535 2.665 ;
      RECT 4.025 2.640 4.255 3.935 ;
      RECT 7.705 2.640 7.935 3.935 ;
      RECT 2.185 2.665 2.415 3.010 ;
      RECT 3.105 2.665 3.335 3.010 ;
      RECT 4.945 2.665 5.175 3.010 ;
      RECT 6.785 2.665 7.015 3.010 ;
      RECT 8.625 2.665 8.855 3.010 ;
      RECT 9.545 2.665 9.775 3.010 ;
      RECT 12.305 2.665 12.535 3.010 ;
      RECT 10.465 2.745 10.695 2.945 ;
      RECT 11.385 2.745 11.615 3.935 ;
      RECT 10.465 2.945 11.155 3.175 ;
      RECT 10.465 3.175 10.695 3.485 ;
      RECT 0.000 3.935 12.920 4.225 ;
    LAYER met1 ;
      RECT 1.695 0.335 1.985 1.365 ;
      RECT 5.375 0.335 6.125 0.685 ;
      RECT 8.595 0.335 9.345 0.685 ;
      RECT 5.375 0.685 5.665 2.205 ;
      RECT 9.055 0.685 9.345 2.715 ;
      RECT 2.155 0.845 2.905 1.195 ;
      RECT 7.215 0.845 7.965 1.695 ;
      RECT 9.515 0.845 10.265 1.195 ;
      RECT 0.315 0.855 0.605 2.385 ;
      RECT 1.235 0.855 1.525 1.865 ;
      RECT 3.075 0.855 3.825 1.185 ;
      RECT 4.455 0.855 5.205 1.185 ;
      RECT 5.835 0.855 6.125 2.215 ;
      RECT 6.755 0.855 7.045 1.865 ;
      RECT 8.135 0.855 8.885 1.185 ;
      RECT 10.435 0.855 11.185 1.185 ;
      RECT 11.815 0.855 12.565 1.185 ;
      RECT 3.075 1.185 3.365 2.385 ;
      RECT 4.915 1.185 5.205 2.385 ;
      RECT 8.595 1.185 8.885 2.385 ;
      RECT 10.435 1.185 10.725 2.375 ;
      RECT 12.275 1.185 12.565 2.385 ;
      RECT 9.515 1.195 9.805 2.385 ;
      RECT 3.535 1.355 3.825 1.365 ;
      RECT 11.815 1.355 12.105 1.365 ;
      RECT 1.695 1.365 2.445 1.695 ;
      RECT 3.535 1.365 4.285 1.695 ;
      RECT 6.295 1.365 6.585 3.235 ;
      RECT 11.355 1.365 12.105 1.695 ;
      RECT 3.535 1.695 3.825 1.705 ;
      RECT 11.815 1.695 12.105 1.705 ;
      RECT 0.775 1.865 1.525 2.215 ;
      RECT 1.695 1.865 2.445 2.715 ;
      RECT 4.455 1.865 4.745 1.875 ;
      RECT 6.755 1.865 7.505 1.875 ;
      RECT 8.135 1.865 8.425 1.875 ;
      RECT 2.615 1.875 2.905 3.235 ;
      RECT 3.995 1.875 4.745 2.205 ;
      RECT 6.755 1.875 8.425 2.205 ;
      RECT 4.455 2.205 4.745 2.215 ;
      RECT 6.755 2.205 7.505 2.715 ;
      RECT 8.135 2.205 8.425 2.215 ;
      RECT 10.435 2.375 11.185 3.225 ;
      RECT 0.315 2.385 1.065 2.715 ;
      RECT 3.075 2.385 3.825 2.715 ;
      RECT 4.915 2.385 5.665 2.715 ;
      RECT 8.135 2.385 8.885 2.715 ;
      RECT 9.515 2.385 10.265 2.715 ;
      RECT 11.815 2.385 12.565 2.715 ;
      RECT 12.275 2.715 12.565 2.725 ;
    LAYER met2 ;
      RECT 1.695 0.335 1.985 0.365 ;
      RECT 5.375 0.335 6.125 0.365 ;
      RECT 8.595 0.335 9.345 0.365 ;
      RECT 1.695 0.365 9.345 0.655 ;
      RECT 1.695 0.655 1.985 0.875 ;
      RECT 5.375 0.655 6.125 0.685 ;
      RECT 8.595 0.655 9.345 0.685 ;
      RECT 2.155 0.845 2.905 0.875 ;
      RECT 7.215 0.845 7.965 0.875 ;
      RECT 9.515 0.845 10.265 0.875 ;
      RECT 0.605 0.875 1.985 1.165 ;
      RECT 2.155 0.875 10.265 1.165 ;
      RECT 1.695 1.165 1.985 1.195 ;
      RECT 2.155 1.165 2.905 1.195 ;
      RECT 7.215 1.165 7.965 1.195 ;
      RECT 9.515 1.165 10.265 1.195 ;
      RECT 3.535 1.355 3.825 1.385 ;
      RECT 4.915 1.355 5.205 1.385 ;
      RECT 5.835 1.355 6.125 1.385 ;
      RECT 11.815 1.355 12.105 1.385 ;
      RECT 3.535 1.385 5.205 1.675 ;
      RECT 5.835 1.385 12.105 1.675 ;
      RECT 3.535 1.675 3.825 1.705 ;
      RECT 4.915 1.675 5.205 2.215 ;
      RECT 5.835 1.675 6.125 2.215 ;
      RECT 11.815 1.675 12.105 1.705 ;
      RECT 0.775 1.865 1.525 1.895 ;
      RECT 1.695 1.865 2.445 1.895 ;
      RECT 4.455 1.865 4.745 1.895 ;
      RECT 6.755 1.865 7.505 1.895 ;
      RECT 8.135 1.865 8.425 1.895 ;
      RECT 12.275 1.865 12.565 1.895 ;
      RECT 0.605 1.895 1.525 2.185 ;
      RECT 1.695 1.895 4.745 2.185 ;
      RECT 6.755 1.895 8.425 2.185 ;
      RECT 0.775 2.185 1.525 2.215 ;
      RECT 1.695 2.185 2.445 2.215 ;
      RECT 4.455 2.185 4.745 2.215 ;
      RECT 6.755 2.185 7.505 2.215 ;
      RECT 8.135 2.185 8.425 2.215 ;
      RECT 12.275 2.185 12.565 2.725 ;
      RECT 2.615 2.375 2.905 2.405 ;
      RECT 6.295 2.375 6.585 2.405 ;
      RECT 10.435 2.375 11.185 2.405 ;
      RECT 2.615 2.405 11.185 2.695 ;
      RECT 2.615 2.695 2.905 3.235 ;
      RECT 6.295 2.695 6.585 3.235 ;
      RECT 10.435 2.695 11.185 2.725 ;
  END
END rudet_sl__detff_hossain

END LIBRARY
