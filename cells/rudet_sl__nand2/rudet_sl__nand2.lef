VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__nand2
  CLASS CORE ;
  FOREIGN rudet_sl__nand2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.060 BY 4.080 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.155 1.895 3.060 2.185 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 3.060 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 3.060 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 3.060 0.145 ;
      RECT 2.185 0.145 2.415 1.165 ;
      RECT 0.805 0.395 1.035 0.905 ;
      RECT 0.345 0.425 0.575 0.905 ;
      RECT 1.265 0.425 1.495 1.165 ;
      RECT 0.345 0.905 1.035 1.135 ;
      RECT 0.345 1.135 0.575 1.165 ;
      RECT 0.345 1.415 1.035 1.645 ;
      RECT 1.725 1.415 2.415 1.645 ;
      RECT 0.345 1.645 0.575 2.155 ;
      RECT 0.805 1.645 1.035 2.155 ;
      RECT 1.725 1.645 1.955 2.155 ;
      RECT 0.345 2.745 0.575 3.935 ;
      RECT 1.265 2.745 1.495 2.945 ;
      RECT 2.185 2.745 2.415 3.935 ;
      RECT 0.805 2.945 1.495 3.175 ;
      RECT 1.265 3.175 1.495 3.485 ;
      RECT 0.000 3.935 3.060 4.225 ;
    LAYER met1 ;
      RECT 0.315 0.335 0.605 2.205 ;
      RECT 0.775 0.345 1.065 1.865 ;
      RECT 1.695 1.355 2.445 1.705 ;
      RECT 0.775 1.865 1.525 2.215 ;
      RECT 0.775 2.215 1.065 2.895 ;
      RECT 0.775 2.895 1.525 3.225 ;
    LAYER met2 ;
      RECT 0.315 0.335 0.605 0.875 ;
      RECT 0.315 1.165 0.605 1.195 ;
      RECT 1.695 1.355 2.445 1.385 ;
      RECT 0.315 1.385 2.445 1.675 ;
      RECT 0.315 1.675 0.605 1.895 ;
      RECT 1.695 1.675 2.445 1.705 ;
      RECT 0.775 1.865 1.525 1.895 ;
      RECT 0.775 1.895 2.155 2.185 ;
      RECT 0.775 2.185 1.525 2.215 ;
  END
END rudet_sl__nand2

END LIBRARY
