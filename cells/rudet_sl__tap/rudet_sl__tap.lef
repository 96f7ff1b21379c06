VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__tap
  CLASS CORE ;
  FOREIGN rudet_sl__tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.360 BY 4.080 ;
  SYMMETRY X Y ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 1.360 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 1.360 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 1.360 0.145 ;
      RECT 0.000 3.935 1.360 4.225 ;
  END
END rudet_sl__tap

END LIBRARY
