VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__mux2
  CLASS CORE ;
  FOREIGN rudet_sl__mux2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.500 BY 4.080 ;
  SYMMETRY X Y ;
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.895 0.605 2.185 ;
    END
  END SI
  PIN DATA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.915 0.605 3.205 ;
    END
  END DATA
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.875 0.605 1.165 ;
    END
  END SE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.675 1.895 8.500 2.185 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 8.500 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 8.500 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 8.500 0.145 ;
      RECT 1.265 0.145 1.495 1.165 ;
      RECT 5.865 0.145 6.095 1.165 ;
      RECT 0.345 0.425 0.575 1.645 ;
      RECT 2.185 0.425 2.415 1.165 ;
      RECT 3.105 0.425 3.335 0.905 ;
      RECT 4.025 0.425 4.255 0.905 ;
      RECT 4.945 0.425 5.175 1.165 ;
      RECT 6.785 0.425 7.015 1.165 ;
      RECT 7.705 0.425 7.935 0.905 ;
      RECT 2.645 0.905 3.335 1.135 ;
      RECT 4.025 0.905 4.715 1.135 ;
      RECT 7.245 0.905 7.935 1.135 ;
      RECT 3.105 1.135 3.335 1.165 ;
      RECT 4.025 1.135 4.255 1.165 ;
      RECT 7.705 1.135 7.935 1.165 ;
      RECT 0.805 1.415 1.955 1.645 ;
      RECT 2.185 1.415 2.415 1.925 ;
      RECT 2.645 1.415 2.875 1.925 ;
      RECT 4.485 1.415 4.715 1.925 ;
      RECT 5.405 1.415 6.095 1.645 ;
      RECT 6.325 1.415 7.015 1.645 ;
      RECT 7.245 1.415 7.475 1.925 ;
      RECT 0.805 1.645 1.035 2.155 ;
      RECT 1.725 1.645 1.955 2.155 ;
      RECT 5.405 1.645 5.635 2.155 ;
      RECT 6.325 1.645 6.555 2.155 ;
      RECT 2.185 1.925 2.875 2.155 ;
      RECT 3.565 1.925 4.715 2.155 ;
      RECT 6.785 1.925 7.475 2.155 ;
      RECT 0.345 2.745 0.575 2.945 ;
      RECT 1.265 2.745 1.495 3.935 ;
      RECT 2.185 2.745 2.415 2.945 ;
      RECT 3.105 2.745 3.335 3.935 ;
      RECT 4.025 2.745 4.255 3.935 ;
      RECT 4.945 2.745 5.175 2.945 ;
      RECT 5.865 2.745 6.095 3.935 ;
      RECT 6.785 2.745 7.015 2.945 ;
      RECT 7.705 2.745 7.935 3.935 ;
      RECT 0.345 2.945 1.035 3.175 ;
      RECT 2.185 2.945 2.875 3.175 ;
      RECT 4.485 2.945 5.175 3.175 ;
      RECT 6.785 2.945 7.475 3.175 ;
      RECT 0.345 3.175 0.575 3.485 ;
      RECT 2.185 3.175 2.415 3.485 ;
      RECT 4.945 3.175 5.175 3.485 ;
      RECT 6.785 3.175 7.015 3.485 ;
      RECT 0.000 3.935 8.500 4.225 ;
    LAYER met1 ;
      RECT 0.775 0.845 1.525 1.695 ;
      RECT 4.455 0.845 5.205 0.855 ;
      RECT 6.295 0.845 7.045 1.695 ;
      RECT 0.315 0.855 0.605 2.895 ;
      RECT 2.615 0.855 3.365 1.185 ;
      RECT 3.995 0.855 5.205 1.185 ;
      RECT 7.215 0.855 7.965 1.185 ;
      RECT 2.615 1.185 2.905 1.865 ;
      RECT 4.455 1.185 5.205 1.195 ;
      RECT 7.675 1.185 7.965 2.725 ;
      RECT 4.455 1.195 4.745 2.895 ;
      RECT 5.375 1.355 6.125 1.705 ;
      RECT 2.155 1.365 2.445 1.865 ;
      RECT 1.695 1.865 2.445 2.215 ;
      RECT 2.615 1.865 3.365 2.215 ;
      RECT 7.215 1.865 7.505 1.875 ;
      RECT 3.535 1.875 4.285 2.205 ;
      RECT 6.755 1.875 7.505 2.205 ;
      RECT 3.995 2.205 4.285 2.885 ;
      RECT 7.215 2.205 7.505 2.215 ;
      RECT 2.615 2.215 2.905 2.895 ;
      RECT 6.295 2.375 7.045 2.725 ;
      RECT 6.755 2.725 7.045 2.895 ;
      RECT 3.535 2.885 4.285 3.235 ;
      RECT 0.315 2.895 1.065 3.225 ;
      RECT 2.155 2.895 2.905 3.225 ;
      RECT 4.455 2.895 5.205 3.225 ;
      RECT 6.755 2.895 7.505 3.225 ;
    LAYER met2 ;
      RECT 0.775 0.845 1.525 0.875 ;
      RECT 4.455 0.845 5.205 0.875 ;
      RECT 6.295 0.845 7.045 0.875 ;
      RECT 0.605 0.875 1.525 1.165 ;
      RECT 4.455 0.875 7.045 1.165 ;
      RECT 0.775 1.165 1.525 1.195 ;
      RECT 4.455 1.165 5.205 1.195 ;
      RECT 6.295 1.165 7.045 1.195 ;
      RECT 0.315 1.355 0.605 1.385 ;
      RECT 5.375 1.355 6.125 1.385 ;
      RECT 0.315 1.385 6.125 1.675 ;
      RECT 0.315 1.675 0.605 1.705 ;
      RECT 5.375 1.675 6.125 1.705 ;
      RECT 1.695 1.865 2.445 1.895 ;
      RECT 2.615 1.865 3.365 1.895 ;
      RECT 7.215 1.865 7.505 1.895 ;
      RECT 7.675 1.865 7.965 1.895 ;
      RECT 0.605 1.895 2.445 2.185 ;
      RECT 2.615 1.895 7.505 2.185 ;
      RECT 1.695 2.185 2.445 2.215 ;
      RECT 2.615 2.185 3.365 2.215 ;
      RECT 7.215 2.185 7.505 2.215 ;
      RECT 7.675 2.185 7.965 2.405 ;
      RECT 6.295 2.375 7.045 2.405 ;
      RECT 6.295 2.405 7.965 2.695 ;
      RECT 6.295 2.695 7.045 2.725 ;
      RECT 7.675 2.695 7.965 2.725 ;
      RECT 3.535 2.885 4.285 2.915 ;
      RECT 0.605 2.915 4.285 3.205 ;
      RECT 3.535 3.205 4.285 3.235 ;
  END
END rudet_sl__mux2

END LIBRARY
