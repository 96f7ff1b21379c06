VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__detff_proposed
  CLASS CORE ;
  FOREIGN rudet_sl__detff_proposed ;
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
      RECT 5.865 0.395 6.095 1.165 ;
      RECT 6.325 0.395 7.015 0.625 ;
      RECT 0.345 0.425 0.575 1.645 ;
      RECT 1.265 0.425 1.495 1.645 ;
      RECT 2.185 0.425 2.415 0.905 ;
      RECT 4.945 0.425 5.175 0.905 ;
      RECT 10.465 0.425 10.695 0.905 ;
      RECT 12.305 0.425 12.535 1.645 ;
      RECT 6.785 0.625 7.015 1.165 ;
      RECT 3.105 0.730 3.335 0.905 ;
      RECT 8.625 0.730 8.855 0.905 ;
      RECT 2.185 0.905 2.875 1.135 ;
      RECT 3.105 0.905 3.795 1.135 ;
      RECT 4.485 0.905 5.175 1.135 ;
      RECT 5.405 0.905 5.635 1.415 ;
      RECT 8.165 0.905 8.855 1.135 ;
      RECT 10.465 0.905 11.155 1.135 ;
      RECT 2.185 1.135 2.415 1.165 ;
      RECT 2.645 1.135 2.875 1.645 ;
      RECT 4.945 1.135 5.175 1.165 ;
      RECT 10.465 1.135 10.695 1.165 ;
      RECT 0.805 1.255 1.035 1.925 ;
      RECT 1.725 1.255 1.955 1.415 ;
      RECT 6.325 1.255 6.555 1.415 ;
      RECT 1.725 1.415 2.415 1.645 ;
      RECT 3.565 1.415 3.795 2.665 ;
      RECT 4.485 1.415 4.715 1.925 ;
      RECT 5.405 1.415 6.095 1.645 ;
      RECT 6.325 1.415 7.015 1.645 ;
      RECT 7.245 1.415 7.475 2.155 ;
      RECT 8.165 1.415 8.395 2.665 ;
      RECT 10.925 1.415 11.155 1.925 ;
      RECT 11.385 1.415 12.075 1.645 ;
      RECT 5.865 1.645 6.095 1.925 ;
      RECT 11.845 1.645 12.075 2.155 ;
      RECT 0.805 1.925 2.875 2.155 ;
      RECT 4.025 1.925 4.715 2.155 ;
      RECT 5.405 1.925 5.635 2.665 ;
      RECT 5.865 1.925 7.015 2.155 ;
      RECT 9.085 1.925 11.155 2.155 ;
      RECT 2.645 2.155 2.875 2.665 ;
      RECT 6.325 2.155 6.555 2.435 ;
      RECT 9.085 2.155 9.315 2.665 ;
      RECT 0.345 2.435 2.415 2.665 ;
      RECT 3.105 2.435 3.335 3.175 ;
      RECT 4.485 2.435 5.175 2.665 ;
      RECT 5.865 2.435 6.095 3.315 ;
      RECT 8.625 2.435 8.855 3.175 ;
      RECT 9.545 2.435 10.235 2.665 ;
      RECT 6.785 2.575 7.015 2.945 ;
      RECT 4.025 2.640 4.255 3.935 ;
      RECT 7.705 2.640 7.935 3.935 ;
      RECT 2.185 2.665 2.415 3.010 ;
      RECT 4.945 2.665 5.175 3.315 ;
      RECT 9.545 2.665 9.775 3.010 ;
      RECT 10.465 2.745 10.695 2.945 ;
      RECT 11.385 2.745 11.615 3.935 ;
      RECT 12.305 2.745 12.535 2.945 ;
      RECT 6.325 2.945 7.015 3.175 ;
      RECT 10.465 2.945 11.155 3.175 ;
      RECT 11.845 2.945 12.535 3.175 ;
      RECT 6.785 3.175 7.015 3.315 ;
      RECT 10.465 3.175 10.695 3.485 ;
      RECT 12.305 3.175 12.535 3.485 ;
      RECT 0.000 3.935 12.920 4.225 ;
    LAYER met1 ;
      RECT 4.915 0.335 5.665 0.685 ;
      RECT 9.055 0.335 9.805 0.685 ;
      RECT 5.835 0.345 6.125 3.225 ;
      RECT 6.295 0.345 7.045 0.675 ;
      RECT 6.295 0.675 6.585 2.895 ;
      RECT 5.375 0.685 5.665 1.695 ;
      RECT 9.055 0.685 9.345 2.725 ;
      RECT 1.695 0.845 2.445 1.695 ;
      RECT 11.355 0.845 12.105 1.695 ;
      RECT 0.315 0.855 0.605 2.385 ;
      RECT 1.235 0.855 1.525 1.865 ;
      RECT 2.615 0.855 2.905 1.705 ;
      RECT 3.075 0.855 3.825 1.185 ;
      RECT 4.455 0.855 5.205 1.185 ;
      RECT 8.135 0.855 8.885 1.185 ;
      RECT 10.435 0.855 11.185 1.185 ;
      RECT 12.275 0.855 12.565 1.865 ;
      RECT 6.755 0.875 7.965 1.165 ;
      RECT 6.755 1.165 7.045 1.695 ;
      RECT 7.675 1.165 7.965 2.885 ;
      RECT 3.075 1.185 3.365 3.225 ;
      RECT 4.915 1.185 5.205 2.385 ;
      RECT 8.595 1.185 8.885 3.225 ;
      RECT 10.435 1.185 10.725 2.885 ;
      RECT 7.215 1.355 7.505 2.205 ;
      RECT 9.515 1.355 10.265 1.705 ;
      RECT 9.515 1.705 9.805 2.385 ;
      RECT 0.775 1.865 1.525 2.215 ;
      RECT 1.695 1.865 2.445 2.715 ;
      RECT 4.455 1.865 4.745 1.875 ;
      RECT 6.755 1.865 7.045 2.215 ;
      RECT 11.815 1.865 12.565 2.215 ;
      RECT 2.615 1.875 2.905 2.885 ;
      RECT 3.535 1.875 3.825 2.375 ;
      RECT 3.995 1.875 4.745 2.205 ;
      RECT 5.375 1.875 5.665 3.745 ;
      RECT 8.135 1.875 8.425 2.725 ;
      RECT 4.455 2.205 4.745 2.215 ;
      RECT 12.275 2.215 12.565 2.895 ;
      RECT 3.535 2.375 4.285 2.385 ;
      RECT 0.315 2.385 1.065 2.715 ;
      RECT 3.535 2.385 5.205 2.715 ;
      RECT 9.515 2.385 10.265 2.715 ;
      RECT 3.535 2.715 4.285 2.725 ;
      RECT 4.915 2.715 5.205 2.725 ;
      RECT 2.155 2.885 2.905 3.235 ;
      RECT 7.215 2.885 7.965 3.235 ;
      RECT 10.435 2.885 11.185 3.235 ;
      RECT 6.295 2.895 7.045 3.225 ;
      RECT 11.815 2.895 12.565 3.225 ;
    LAYER met2 ;
      RECT 4.915 0.335 5.665 0.365 ;
      RECT 9.055 0.335 9.805 0.365 ;
      RECT 1.695 0.365 9.805 0.655 ;
      RECT 1.695 0.655 5.665 0.875 ;
      RECT 9.055 0.655 9.805 0.685 ;
      RECT 5.835 0.845 6.125 0.875 ;
      RECT 11.355 0.845 12.105 0.875 ;
      RECT 0.605 0.875 5.665 1.165 ;
      RECT 5.835 0.875 12.105 1.165 ;
      RECT 1.695 1.165 2.445 1.195 ;
      RECT 5.375 1.165 5.665 1.195 ;
      RECT 5.835 1.165 6.125 1.195 ;
      RECT 11.355 1.165 12.105 1.195 ;
      RECT 2.615 1.355 2.905 1.385 ;
      RECT 7.215 1.355 7.505 1.385 ;
      RECT 9.515 1.355 10.265 1.385 ;
      RECT 2.615 1.385 10.265 1.675 ;
      RECT 2.615 1.675 2.905 1.705 ;
      RECT 7.215 1.675 7.505 1.705 ;
      RECT 9.515 1.675 10.265 1.705 ;
      RECT 0.775 1.865 1.525 1.895 ;
      RECT 1.695 1.865 2.445 1.895 ;
      RECT 4.455 1.865 4.745 1.895 ;
      RECT 6.295 1.865 6.585 2.405 ;
      RECT 6.755 1.865 7.045 1.895 ;
      RECT 9.055 1.865 9.345 1.895 ;
      RECT 11.815 1.865 12.565 1.895 ;
      RECT 0.605 1.895 1.525 2.185 ;
      RECT 1.695 1.895 4.745 2.185 ;
      RECT 6.755 1.895 9.345 2.185 ;
      RECT 11.815 1.895 12.275 2.185 ;
      RECT 0.775 2.185 1.525 2.215 ;
      RECT 1.695 2.185 2.445 2.215 ;
      RECT 4.455 2.185 4.745 2.215 ;
      RECT 6.755 2.185 7.045 2.215 ;
      RECT 9.055 2.185 9.345 2.725 ;
      RECT 11.815 2.185 12.565 2.215 ;
      RECT 3.535 2.375 4.285 2.405 ;
      RECT 4.915 2.375 5.205 2.405 ;
      RECT 8.135 2.375 8.425 2.405 ;
      RECT 3.535 2.405 5.205 2.695 ;
      RECT 6.295 2.405 8.425 2.695 ;
      RECT 3.535 2.695 4.285 2.725 ;
      RECT 4.915 2.695 5.205 2.725 ;
      RECT 6.295 2.695 6.585 2.725 ;
      RECT 8.135 2.695 8.425 2.725 ;
      RECT 2.155 2.885 2.905 2.915 ;
      RECT 5.375 2.885 5.665 2.915 ;
      RECT 7.215 2.885 7.965 2.915 ;
      RECT 10.435 2.885 11.185 2.915 ;
      RECT 2.155 2.915 11.185 3.205 ;
      RECT 2.155 3.205 2.905 3.235 ;
      RECT 5.375 3.205 5.665 3.745 ;
      RECT 7.215 3.205 7.965 3.235 ;
      RECT 10.435 3.205 11.185 3.235 ;
  END
END rudet_sl__detff_proposed

END LIBRARY
