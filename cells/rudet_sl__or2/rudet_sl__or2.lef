VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__or2
  CLASS CORE ;
  FOREIGN rudet_sl__or2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.760 BY 4.080 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.875 0.605 1.165 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.895 0.605 2.185 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.995 1.895 4.760 2.185 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 4.760 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 4.760 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 4.760 0.145 ;
      RECT 0.345 0.145 0.575 1.165 ;
      RECT 2.185 0.145 2.415 1.165 ;
      RECT 3.105 0.145 3.335 1.165 ;
      RECT 1.265 0.425 1.495 0.905 ;
      RECT 4.025 0.425 4.255 0.905 ;
      RECT 1.265 0.905 1.955 1.135 ;
      RECT 3.565 0.905 4.255 1.135 ;
      RECT 1.265 1.135 1.495 1.165 ;
      RECT 4.025 1.135 4.255 1.165 ;
      RECT 0.805 1.415 1.495 1.645 ;
      RECT 1.725 1.415 1.955 1.925 ;
      RECT 3.565 1.415 3.795 1.925 ;
      RECT 0.805 1.645 1.035 2.155 ;
      RECT 1.265 1.925 1.955 2.155 ;
      RECT 2.185 1.925 3.795 2.155 ;
      RECT 0.345 2.745 0.575 3.935 ;
      RECT 1.265 2.745 1.495 3.485 ;
      RECT 2.185 2.745 2.415 2.945 ;
      RECT 3.105 2.745 3.335 3.935 ;
      RECT 4.025 2.745 4.255 2.945 ;
      RECT 1.725 2.945 2.875 3.175 ;
      RECT 3.565 2.945 4.255 3.175 ;
      RECT 1.725 3.175 1.955 3.685 ;
      RECT 2.185 3.175 2.415 3.485 ;
      RECT 4.025 3.175 4.255 3.485 ;
      RECT 0.000 3.935 4.760 4.225 ;
    LAYER met1 ;
      RECT 0.315 0.845 1.065 1.195 ;
      RECT 1.235 0.855 1.985 1.185 ;
      RECT 3.535 0.855 4.285 1.185 ;
      RECT 1.695 1.185 1.985 2.895 ;
      RECT 3.995 1.185 4.285 1.865 ;
      RECT 0.775 1.195 1.065 1.365 ;
      RECT 0.775 1.365 1.525 1.695 ;
      RECT 0.775 1.865 1.525 2.215 ;
      RECT 3.535 1.865 4.285 2.215 ;
      RECT 2.155 1.875 2.905 2.205 ;
      RECT 2.155 2.205 2.445 2.895 ;
      RECT 3.995 2.215 4.285 2.895 ;
      RECT 1.695 2.895 2.905 3.225 ;
      RECT 3.535 2.895 4.285 3.225 ;
      RECT 1.695 3.225 1.985 3.735 ;
    LAYER met2 ;
      RECT 0.315 0.845 1.065 0.875 ;
      RECT 0.605 0.875 1.065 1.165 ;
      RECT 0.315 1.165 1.065 1.195 ;
      RECT 0.775 1.865 1.525 1.895 ;
      RECT 3.535 1.865 4.285 1.895 ;
      RECT 0.605 1.895 1.525 2.185 ;
      RECT 3.535 1.895 3.995 2.185 ;
      RECT 0.775 2.185 1.525 2.215 ;
      RECT 3.535 2.185 4.285 2.215 ;
  END
END rudet_sl__or2

END LIBRARY
