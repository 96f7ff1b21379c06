VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__clkgate
  CLASS CORE ;
  FOREIGN rudet_sl__clkgate ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.920 BY 4.080 ;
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
        RECT 12.275 1.895 12.920 2.185 ;
    END
  END GCLK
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
      RECT 2.185 0.145 2.415 1.165 ;
      RECT 4.945 0.145 5.175 1.165 ;
      RECT 6.785 0.145 7.015 1.165 ;
      RECT 8.625 0.145 8.855 1.165 ;
      RECT 10.465 0.145 10.695 1.165 ;
      RECT 12.305 0.145 12.535 1.165 ;
      RECT 0.345 0.425 0.575 0.905 ;
      RECT 1.265 0.425 1.495 1.165 ;
      RECT 3.105 0.425 3.335 1.165 ;
      RECT 4.025 0.425 4.255 0.905 ;
      RECT 5.865 0.425 6.095 0.905 ;
      RECT 7.705 0.425 7.935 0.905 ;
      RECT 9.545 0.425 9.775 0.905 ;
      RECT 11.385 0.425 11.615 0.905 ;
      RECT 0.345 0.905 1.035 1.135 ;
      RECT 4.025 0.905 4.715 1.415 ;
      RECT 5.865 0.905 6.555 1.135 ;
      RECT 7.705 0.905 8.395 1.135 ;
      RECT 9.545 0.905 10.235 1.135 ;
      RECT 11.385 0.905 12.075 1.135 ;
      RECT 0.345 1.135 0.575 1.165 ;
      RECT 5.865 1.135 6.095 1.165 ;
      RECT 7.705 1.135 7.935 1.165 ;
      RECT 9.545 1.135 9.775 1.165 ;
      RECT 11.385 1.135 11.615 1.165 ;
      RECT 0.805 1.415 1.035 1.925 ;
      RECT 1.725 1.415 2.875 1.645 ;
      RECT 3.565 1.415 3.795 1.925 ;
      RECT 4.025 1.415 12.075 1.645 ;
      RECT 1.725 1.645 1.955 2.155 ;
      RECT 2.645 1.645 2.875 2.155 ;
      RECT 5.405 1.645 5.635 2.155 ;
      RECT 6.325 1.645 6.555 2.155 ;
      RECT 7.245 1.645 7.475 2.155 ;
      RECT 8.165 1.645 8.395 2.155 ;
      RECT 9.085 1.645 9.315 2.155 ;
      RECT 10.005 1.645 10.235 2.155 ;
      RECT 10.925 1.645 11.155 2.155 ;
      RECT 11.845 1.645 12.075 2.155 ;
      RECT 0.805 1.925 1.495 2.155 ;
      RECT 3.105 1.925 3.795 2.155 ;
      RECT 0.345 2.745 0.575 2.945 ;
      RECT 1.265 2.745 1.495 3.935 ;
      RECT 2.185 2.745 2.415 2.945 ;
      RECT 3.105 2.745 3.335 3.935 ;
      RECT 4.025 2.745 4.255 2.945 ;
      RECT 4.945 2.745 5.175 3.935 ;
      RECT 5.865 2.745 6.095 2.945 ;
      RECT 6.785 2.745 7.015 3.935 ;
      RECT 7.705 2.745 7.935 2.945 ;
      RECT 8.625 2.745 8.855 3.935 ;
      RECT 9.545 2.745 9.775 2.945 ;
      RECT 10.465 2.745 10.695 3.935 ;
      RECT 11.385 2.745 11.615 2.945 ;
      RECT 12.305 2.745 12.535 3.935 ;
      RECT 0.345 2.945 1.035 3.175 ;
      RECT 2.185 2.945 2.875 3.175 ;
      RECT 4.025 2.945 4.715 3.175 ;
      RECT 5.865 2.945 6.555 3.175 ;
      RECT 7.705 2.945 8.395 3.175 ;
      RECT 9.545 2.945 10.235 3.175 ;
      RECT 11.385 2.945 12.075 3.175 ;
      RECT 0.345 3.175 0.575 3.485 ;
      RECT 2.185 3.175 2.415 3.485 ;
      RECT 4.025 3.175 4.255 3.485 ;
      RECT 5.865 3.175 6.095 3.485 ;
      RECT 7.705 3.175 7.935 3.485 ;
      RECT 9.545 3.175 9.775 3.485 ;
      RECT 11.385 3.175 11.615 3.485 ;
      RECT 0.000 3.935 12.920 4.225 ;
    LAYER met1 ;
      RECT 1.695 0.845 2.445 1.695 ;
      RECT 5.835 0.845 6.125 0.855 ;
      RECT 7.675 0.845 7.965 0.855 ;
      RECT 9.515 0.845 9.805 0.855 ;
      RECT 11.355 0.845 12.105 1.195 ;
      RECT 0.315 0.855 1.065 1.185 ;
      RECT 3.995 0.855 4.745 1.695 ;
      RECT 5.835 0.855 6.585 1.185 ;
      RECT 7.675 0.855 8.425 1.185 ;
      RECT 9.515 0.855 10.265 1.185 ;
      RECT 0.315 1.185 0.605 2.895 ;
      RECT 5.835 1.185 6.125 2.895 ;
      RECT 7.675 1.185 7.965 2.895 ;
      RECT 9.515 1.185 9.805 2.895 ;
      RECT 11.355 1.195 11.645 1.865 ;
      RECT 3.995 1.695 4.285 2.885 ;
      RECT 0.775 1.865 1.525 2.215 ;
      RECT 3.535 1.865 3.825 1.875 ;
      RECT 11.355 1.865 12.105 2.215 ;
      RECT 3.075 1.875 3.825 2.205 ;
      RECT 3.535 2.205 3.825 2.215 ;
      RECT 11.355 2.215 11.645 2.895 ;
      RECT 2.155 2.885 2.445 2.895 ;
      RECT 3.995 2.885 4.745 3.235 ;
      RECT 0.315 2.895 1.065 3.225 ;
      RECT 2.155 2.895 2.905 3.225 ;
      RECT 5.835 2.895 6.585 3.225 ;
      RECT 7.675 2.895 8.425 3.225 ;
      RECT 9.515 2.895 10.265 3.225 ;
      RECT 11.355 2.895 12.105 3.225 ;
      RECT 0.315 3.225 0.605 3.235 ;
      RECT 2.155 3.225 2.445 3.235 ;
    LAYER met2 ;
      RECT 1.695 0.845 2.445 0.875 ;
      RECT 5.835 0.845 6.125 0.875 ;
      RECT 7.675 0.845 7.965 0.875 ;
      RECT 9.515 0.845 9.805 0.875 ;
      RECT 11.355 0.845 12.105 0.875 ;
      RECT 0.605 0.875 2.445 1.165 ;
      RECT 5.835 0.875 12.105 1.165 ;
      RECT 1.695 1.165 2.445 1.195 ;
      RECT 5.835 1.165 6.125 1.195 ;
      RECT 7.675 1.165 7.965 1.195 ;
      RECT 9.515 1.165 9.805 1.195 ;
      RECT 11.355 1.165 12.105 1.195 ;
      RECT 0.775 1.865 1.525 1.895 ;
      RECT 3.535 1.865 3.825 1.895 ;
      RECT 11.355 1.865 12.105 1.895 ;
      RECT 0.605 1.895 3.825 2.185 ;
      RECT 11.355 1.895 12.275 2.185 ;
      RECT 0.775 2.185 1.525 2.215 ;
      RECT 3.535 2.185 3.825 2.215 ;
      RECT 11.355 2.185 12.105 2.215 ;
      RECT 0.315 2.885 0.605 2.915 ;
      RECT 2.155 2.885 2.445 2.915 ;
      RECT 3.995 2.885 4.745 2.915 ;
      RECT 0.315 2.915 4.745 3.205 ;
      RECT 0.315 3.205 0.605 3.235 ;
      RECT 2.155 3.205 2.445 3.235 ;
      RECT 3.995 3.205 4.745 3.235 ;
  END
END rudet_sl__clkgate

END LIBRARY
