VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__clkgate
  CLASS CORE ;
  FOREIGN rudet_sl__clkgate ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.460 BY 4.080 ;
  SYMMETRY X Y ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.895 0.605 2.185 ;
    END
  END EN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.875 0.605 1.165 ;
    END
  END CLK
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.835 1.895 6.460 2.185 ;
    END
  END GCLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 6.460 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 6.460 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 6.460 0.145 ;
      RECT 2.185 0.145 2.415 1.165 ;
      RECT 4.025 0.145 4.255 1.165 ;
      RECT 5.865 0.145 6.095 1.165 ;
      RECT 0.345 0.425 0.575 0.905 ;
      RECT 1.265 0.425 1.495 1.165 ;
      RECT 3.105 0.425 3.335 0.905 ;
      RECT 4.945 0.425 5.175 0.905 ;
      RECT 0.345 0.905 1.035 1.135 ;
      RECT 3.105 0.905 3.795 1.135 ;
      RECT 4.945 0.905 5.635 1.135 ;
      RECT 0.345 1.135 0.575 1.165 ;
      RECT 3.105 1.135 3.335 1.165 ;
      RECT 4.945 1.135 5.175 1.165 ;
      RECT 0.345 1.415 0.575 1.925 ;
      RECT 0.805 1.415 1.035 1.925 ;
      RECT 1.725 1.415 1.955 2.155 ;
      RECT 2.185 1.415 5.635 1.645 ;
      RECT 2.645 1.645 2.875 2.155 ;
      RECT 3.565 1.645 3.795 2.155 ;
      RECT 4.485 1.645 4.715 2.155 ;
      RECT 5.405 1.645 5.635 2.155 ;
      RECT 0.345 1.925 1.035 2.155 ;
      RECT 0.345 2.745 0.575 3.935 ;
      RECT 1.265 2.745 1.495 2.945 ;
      RECT 2.185 2.745 2.415 3.935 ;
      RECT 3.105 2.745 3.335 2.945 ;
      RECT 4.025 2.745 4.255 3.935 ;
      RECT 4.945 2.745 5.175 2.945 ;
      RECT 5.865 2.745 6.095 3.935 ;
      RECT 0.805 2.945 1.495 3.175 ;
      RECT 3.105 2.945 3.795 3.175 ;
      RECT 4.945 2.945 5.635 3.175 ;
      RECT 1.265 3.175 1.495 3.485 ;
      RECT 3.105 3.175 3.335 3.485 ;
      RECT 4.945 3.175 5.175 3.485 ;
      RECT 0.000 3.935 6.460 4.225 ;
    LAYER met1 ;
      RECT 1.695 0.845 2.445 1.195 ;
      RECT 3.075 0.845 3.365 0.855 ;
      RECT 4.915 0.845 5.665 1.195 ;
      RECT 0.315 0.855 1.065 1.185 ;
      RECT 3.075 0.855 3.825 1.185 ;
      RECT 0.775 1.185 1.065 1.355 ;
      RECT 3.075 1.185 3.365 2.895 ;
      RECT 1.695 1.195 1.985 2.205 ;
      RECT 4.915 1.195 5.205 1.865 ;
      RECT 0.775 1.355 1.525 1.705 ;
      RECT 2.615 1.355 2.905 1.365 ;
      RECT 0.315 1.365 0.605 2.725 ;
      RECT 2.155 1.365 2.905 1.695 ;
      RECT 2.615 1.695 2.905 1.705 ;
      RECT 0.775 1.705 1.065 2.895 ;
      RECT 4.915 1.865 5.665 2.215 ;
      RECT 4.915 2.215 5.205 2.895 ;
      RECT 0.775 2.895 1.525 3.225 ;
      RECT 3.075 2.895 3.825 3.225 ;
      RECT 4.915 2.895 5.665 3.225 ;
    LAYER met2 ;
      RECT 1.695 0.845 2.445 0.875 ;
      RECT 3.075 0.845 3.365 0.875 ;
      RECT 4.915 0.845 5.665 0.875 ;
      RECT 0.605 0.875 2.445 1.165 ;
      RECT 3.075 0.875 5.665 1.165 ;
      RECT 1.695 1.165 2.445 1.195 ;
      RECT 3.075 1.165 3.365 1.195 ;
      RECT 4.915 1.165 5.665 1.195 ;
      RECT 0.775 1.355 1.525 1.385 ;
      RECT 2.615 1.355 2.905 1.385 ;
      RECT 0.775 1.385 2.905 1.675 ;
      RECT 0.775 1.675 1.525 1.705 ;
      RECT 2.615 1.675 2.905 1.705 ;
      RECT 0.315 1.865 0.605 1.895 ;
      RECT 4.915 1.865 5.665 1.895 ;
      RECT 4.915 1.895 5.835 2.185 ;
      RECT 0.315 2.185 0.605 2.725 ;
      RECT 4.915 2.185 5.665 2.215 ;
  END
END rudet_sl__clkgate

END LIBRARY
