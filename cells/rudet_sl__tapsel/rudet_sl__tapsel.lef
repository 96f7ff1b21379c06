VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__tapsel
  CLASS CORE ;
  FOREIGN rudet_sl__tapsel ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.480 BY 4.080 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.895 0.605 2.185 ;
    END
  END A
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.875 0.605 1.165 ;
    END
  END S
  PIN CI_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.915 0.605 3.205 ;
    END
  END CI_B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.755 1.895 7.480 2.185 ;
    END
  END Y
  PIN CO_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.755 2.915 7.480 3.205 ;
    END
  END CO_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 7.480 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 7.480 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 7.480 0.145 ;
      RECT 1.265 0.145 1.495 1.165 ;
      RECT 4.945 0.145 5.175 1.165 ;
      RECT 0.345 0.425 0.575 0.905 ;
      RECT 2.185 0.425 2.415 1.165 ;
      RECT 3.105 0.425 3.335 0.905 ;
      RECT 4.025 0.425 4.255 0.905 ;
      RECT 5.865 0.425 6.095 1.165 ;
      RECT 6.785 0.425 7.015 0.905 ;
      RECT 0.345 0.905 1.035 1.135 ;
      RECT 2.645 0.905 3.335 1.135 ;
      RECT 3.565 0.905 4.255 1.135 ;
      RECT 6.325 0.905 7.015 1.135 ;
      RECT 0.345 1.135 0.575 1.165 ;
      RECT 3.105 1.135 3.335 1.165 ;
      RECT 4.025 1.135 4.255 1.165 ;
      RECT 6.785 1.135 7.015 1.165 ;
      RECT 0.805 1.415 1.955 1.645 ;
      RECT 2.185 1.415 2.875 1.645 ;
      RECT 4.485 1.415 5.175 1.645 ;
      RECT 5.405 1.415 6.095 1.645 ;
      RECT 6.325 1.415 6.555 1.925 ;
      RECT 0.805 1.645 1.035 1.925 ;
      RECT 1.725 1.645 1.955 2.155 ;
      RECT 2.185 1.645 2.415 2.155 ;
      RECT 2.645 1.645 2.875 2.155 ;
      RECT 4.485 1.645 4.715 2.155 ;
      RECT 5.405 1.645 5.635 2.155 ;
      RECT 0.805 1.925 1.495 2.155 ;
      RECT 5.865 1.925 6.555 2.155 ;
      RECT 0.345 2.745 0.575 2.945 ;
      RECT 1.265 2.745 1.495 3.935 ;
      RECT 2.185 2.745 2.415 2.945 ;
      RECT 3.105 2.745 3.335 3.935 ;
      RECT 4.025 2.745 4.255 2.945 ;
      RECT 4.945 2.745 5.175 3.935 ;
      RECT 5.865 2.745 6.095 2.945 ;
      RECT 6.785 2.745 7.015 3.935 ;
      RECT 0.345 2.945 1.035 3.175 ;
      RECT 2.185 2.945 2.875 3.175 ;
      RECT 4.025 2.945 4.715 3.175 ;
      RECT 5.865 2.945 6.555 3.175 ;
      RECT 0.345 3.175 0.575 3.485 ;
      RECT 2.185 3.175 2.415 3.485 ;
      RECT 4.025 3.175 4.255 3.485 ;
      RECT 5.865 3.175 6.095 3.485 ;
      RECT 0.000 3.935 7.480 4.225 ;
    LAYER met1 ;
      RECT 1.695 0.845 2.445 1.195 ;
      RECT 4.455 0.845 5.205 1.695 ;
      RECT 6.295 0.845 7.045 1.195 ;
      RECT 0.315 0.855 1.065 1.705 ;
      RECT 2.615 0.855 3.365 1.705 ;
      RECT 3.535 0.855 4.285 1.185 ;
      RECT 3.995 1.185 4.285 2.895 ;
      RECT 2.155 1.195 2.445 2.205 ;
      RECT 6.295 1.195 6.585 2.895 ;
      RECT 5.375 1.355 6.125 1.705 ;
      RECT 0.315 1.705 0.605 2.895 ;
      RECT 2.615 1.705 2.905 2.895 ;
      RECT 0.775 1.875 1.525 2.725 ;
      RECT 5.835 1.875 6.125 2.375 ;
      RECT 5.375 2.375 6.125 2.725 ;
      RECT 0.315 2.895 1.065 3.225 ;
      RECT 2.155 2.895 2.905 3.225 ;
      RECT 3.995 2.895 4.745 3.225 ;
      RECT 5.835 2.895 6.585 3.225 ;
      RECT 3.995 3.225 4.285 3.235 ;
    LAYER met2 ;
      RECT 1.695 0.845 2.445 0.875 ;
      RECT 4.455 0.845 5.205 0.875 ;
      RECT 6.295 0.845 7.045 0.875 ;
      RECT 0.605 0.875 2.445 1.165 ;
      RECT 4.455 0.875 7.045 1.165 ;
      RECT 1.695 1.165 2.445 1.195 ;
      RECT 4.455 1.165 5.205 1.195 ;
      RECT 6.295 1.165 7.045 1.195 ;
      RECT 0.315 1.355 1.065 1.705 ;
      RECT 2.615 1.355 3.365 1.385 ;
      RECT 5.375 1.355 6.125 1.385 ;
      RECT 2.615 1.385 6.125 1.675 ;
      RECT 2.615 1.675 3.365 1.705 ;
      RECT 5.375 1.675 6.125 1.705 ;
      RECT 0.775 1.705 1.065 1.895 ;
      RECT 0.775 1.895 6.755 2.185 ;
      RECT 0.315 2.185 0.605 2.405 ;
      RECT 0.775 2.375 1.525 2.405 ;
      RECT 5.375 2.375 6.125 2.405 ;
      RECT 0.315 2.405 1.525 2.695 ;
      RECT 3.535 2.405 6.125 2.695 ;
      RECT 0.775 2.695 1.525 2.725 ;
      RECT 3.535 2.695 3.825 2.915 ;
      RECT 5.375 2.695 6.125 2.725 ;
      RECT 3.995 2.885 4.285 2.915 ;
      RECT 0.605 2.915 3.825 3.205 ;
      RECT 3.995 2.915 6.755 3.205 ;
      RECT 3.995 3.205 4.285 3.235 ;
  END
END rudet_sl__tapsel

END LIBRARY
