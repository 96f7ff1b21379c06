VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__detff_khan
  CLASS CORE ;
  FOREIGN rudet_sl__detff_khan ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.940 BY 4.080 ;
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
        RECT 13.195 1.895 13.940 2.185 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 13.940 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 13.940 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 13.940 0.145 ;
      RECT 4.945 0.145 5.175 1.165 ;
      RECT 8.625 0.145 8.855 1.165 ;
      RECT 12.305 0.145 12.535 1.165 ;
      RECT 0.805 0.395 1.035 1.645 ;
      RECT 6.325 0.395 6.555 1.415 ;
      RECT 6.785 0.395 7.015 1.165 ;
      RECT 0.345 0.425 0.575 1.645 ;
      RECT 1.265 0.425 1.495 1.165 ;
      RECT 2.185 0.425 2.415 1.645 ;
      RECT 5.865 0.425 6.095 0.905 ;
      RECT 7.705 0.425 7.935 1.645 ;
      RECT 11.385 0.425 11.615 0.905 ;
      RECT 13.225 0.425 13.455 0.905 ;
      RECT 4.025 0.730 4.255 0.905 ;
      RECT 9.545 0.730 9.775 0.905 ;
      RECT 1.725 0.905 1.955 1.415 ;
      RECT 4.025 0.905 4.715 1.135 ;
      RECT 5.405 0.905 6.095 1.135 ;
      RECT 7.245 0.905 7.475 1.645 ;
      RECT 9.085 0.905 9.775 1.135 ;
      RECT 11.385 0.905 12.075 1.135 ;
      RECT 12.765 0.905 13.455 1.135 ;
      RECT 5.865 1.135 6.095 1.165 ;
      RECT 11.385 1.135 11.615 1.165 ;
      RECT 13.225 1.135 13.455 1.165 ;
      RECT 1.265 1.415 1.955 1.645 ;
      RECT 2.645 1.415 2.875 1.925 ;
      RECT 4.485 1.415 4.715 2.155 ;
      RECT 5.405 1.415 5.635 1.925 ;
      RECT 6.325 1.415 7.015 1.645 ;
      RECT 8.165 1.415 8.395 2.155 ;
      RECT 9.085 1.415 9.315 2.665 ;
      RECT 11.845 1.415 12.075 1.925 ;
      RECT 12.305 1.415 12.995 1.645 ;
      RECT 1.265 1.645 1.495 1.925 ;
      RECT 6.785 1.645 7.015 1.925 ;
      RECT 12.765 1.645 12.995 2.155 ;
      RECT 0.805 1.925 1.495 2.155 ;
      RECT 1.725 1.925 3.795 2.155 ;
      RECT 4.945 1.925 5.635 2.155 ;
      RECT 6.325 1.925 6.555 2.665 ;
      RECT 6.785 1.925 7.475 2.155 ;
      RECT 10.005 1.925 12.075 2.155 ;
      RECT 0.805 2.155 1.035 2.665 ;
      RECT 1.725 2.155 1.955 2.435 ;
      RECT 3.565 2.155 3.795 2.435 ;
      RECT 7.245 2.155 7.475 2.665 ;
      RECT 10.005 2.155 10.235 2.665 ;
      RECT 0.345 2.435 0.575 3.315 ;
      RECT 1.265 2.435 1.495 3.315 ;
      RECT 2.185 2.435 2.415 3.315 ;
      RECT 2.645 2.435 3.335 2.665 ;
      RECT 4.025 2.435 4.715 2.665 ;
      RECT 6.785 2.435 7.015 3.315 ;
      RECT 9.545 2.435 9.775 3.175 ;
      RECT 10.465 2.435 11.155 2.665 ;
      RECT 3.105 2.665 3.335 3.010 ;
      RECT 4.025 2.665 4.255 3.010 ;
      RECT 10.465 2.665 10.695 3.010 ;
      RECT 4.945 2.745 5.175 3.935 ;
      RECT 5.865 2.745 6.095 2.945 ;
      RECT 7.705 2.745 7.935 2.945 ;
      RECT 8.625 2.745 8.855 3.935 ;
      RECT 11.385 2.745 11.615 2.945 ;
      RECT 12.305 2.745 12.535 3.935 ;
      RECT 13.225 2.745 13.455 2.945 ;
      RECT 5.405 2.945 6.095 3.175 ;
      RECT 7.705 2.945 8.395 3.175 ;
      RECT 11.385 2.945 12.075 3.175 ;
      RECT 12.765 2.945 13.455 3.175 ;
      RECT 5.865 3.175 6.095 3.485 ;
      RECT 7.705 3.175 7.935 3.485 ;
      RECT 11.385 3.175 11.615 3.485 ;
      RECT 13.225 3.175 13.455 3.485 ;
      RECT 0.000 3.935 13.940 4.225 ;
    LAYER met1 ;
      RECT 5.835 0.335 6.125 0.345 ;
      RECT 9.515 0.335 10.265 0.685 ;
      RECT 0.775 0.345 1.065 0.365 ;
      RECT 5.835 0.345 6.585 0.675 ;
      RECT 6.755 0.345 7.045 3.225 ;
      RECT 0.775 0.365 2.905 0.655 ;
      RECT 7.215 0.365 8.885 0.655 ;
      RECT 0.775 0.655 1.065 0.675 ;
      RECT 2.615 0.655 2.905 1.875 ;
      RECT 7.215 0.655 7.505 1.695 ;
      RECT 8.595 0.655 8.885 3.745 ;
      RECT 5.835 0.675 6.125 0.685 ;
      RECT 6.295 0.675 6.585 1.705 ;
      RECT 9.975 0.685 10.265 2.725 ;
      RECT 0.775 0.845 1.065 2.715 ;
      RECT 1.695 0.845 1.985 2.215 ;
      RECT 2.155 0.845 2.445 3.225 ;
      RECT 8.135 0.845 8.425 2.205 ;
      RECT 10.435 0.845 11.185 1.195 ;
      RECT 0.315 0.855 0.605 3.235 ;
      RECT 1.235 0.855 1.525 3.225 ;
      RECT 3.995 0.855 4.745 1.185 ;
      RECT 5.375 0.855 6.125 1.185 ;
      RECT 7.675 0.855 7.965 2.375 ;
      RECT 9.055 0.855 9.805 1.185 ;
      RECT 11.355 0.855 12.105 1.185 ;
      RECT 12.735 0.855 13.485 1.185 ;
      RECT 3.995 1.185 4.285 2.385 ;
      RECT 5.835 1.185 6.125 2.895 ;
      RECT 9.515 1.185 9.805 3.225 ;
      RECT 11.355 1.185 11.645 2.885 ;
      RECT 13.195 1.185 13.485 2.895 ;
      RECT 10.435 1.195 10.725 2.385 ;
      RECT 12.735 1.355 13.025 1.365 ;
      RECT 4.455 1.365 4.745 2.215 ;
      RECT 12.275 1.365 13.025 1.695 ;
      RECT 12.735 1.695 13.025 1.705 ;
      RECT 7.215 1.865 7.505 2.725 ;
      RECT 2.615 1.875 3.825 2.205 ;
      RECT 4.915 1.875 5.665 2.725 ;
      RECT 6.295 1.875 6.585 3.745 ;
      RECT 9.055 1.875 9.345 2.725 ;
      RECT 3.535 2.205 3.825 2.885 ;
      RECT 3.075 2.375 3.365 2.385 ;
      RECT 7.675 2.375 8.425 3.225 ;
      RECT 2.615 2.385 3.365 2.715 ;
      RECT 3.995 2.385 4.745 2.715 ;
      RECT 10.435 2.385 11.185 2.715 ;
      RECT 3.075 2.715 3.365 2.725 ;
      RECT 3.535 2.885 4.285 3.235 ;
      RECT 11.355 2.885 12.105 3.235 ;
      RECT 5.375 2.895 6.125 3.225 ;
      RECT 12.735 2.895 13.485 3.225 ;
    LAYER met2 ;
      RECT 5.835 0.335 6.125 0.365 ;
      RECT 9.515 0.335 10.265 0.365 ;
      RECT 1.695 0.365 10.265 0.655 ;
      RECT 1.695 0.655 1.985 0.875 ;
      RECT 5.835 0.655 6.125 0.685 ;
      RECT 9.515 0.655 10.265 0.685 ;
      RECT 0.775 0.845 1.065 0.875 ;
      RECT 2.155 0.845 2.445 0.875 ;
      RECT 8.135 0.845 8.425 0.875 ;
      RECT 10.435 0.845 11.185 0.875 ;
      RECT 0.605 0.875 1.985 1.165 ;
      RECT 2.155 0.875 11.185 1.165 ;
      RECT 0.775 1.165 1.065 1.705 ;
      RECT 1.695 1.165 1.985 1.385 ;
      RECT 2.155 1.165 2.445 1.195 ;
      RECT 8.135 1.165 8.425 1.195 ;
      RECT 10.435 1.165 11.185 1.195 ;
      RECT 1.235 1.355 1.525 1.895 ;
      RECT 6.295 1.355 6.585 1.385 ;
      RECT 6.755 1.355 7.045 1.385 ;
      RECT 12.735 1.355 13.025 1.385 ;
      RECT 1.695 1.385 6.585 1.675 ;
      RECT 6.755 1.385 13.025 1.675 ;
      RECT 1.695 1.675 1.985 2.215 ;
      RECT 6.295 1.675 6.585 1.705 ;
      RECT 6.755 1.675 7.045 2.215 ;
      RECT 12.735 1.675 13.025 1.705 ;
      RECT 4.455 1.865 4.745 1.895 ;
      RECT 5.835 1.865 6.125 1.895 ;
      RECT 7.215 1.865 7.505 1.895 ;
      RECT 9.975 1.865 10.265 1.895 ;
      RECT 13.195 1.865 13.485 1.895 ;
      RECT 0.605 1.895 1.525 2.185 ;
      RECT 4.455 1.895 6.125 2.185 ;
      RECT 7.215 1.895 10.265 2.185 ;
      RECT 1.235 2.185 1.525 2.215 ;
      RECT 4.455 2.185 4.745 2.215 ;
      RECT 5.835 2.185 6.125 2.725 ;
      RECT 7.215 2.185 7.505 2.725 ;
      RECT 9.975 2.185 10.265 2.725 ;
      RECT 13.195 2.185 13.485 2.725 ;
      RECT 0.315 2.375 0.605 2.405 ;
      RECT 3.075 2.375 3.365 2.405 ;
      RECT 4.915 2.375 5.665 2.405 ;
      RECT 7.675 2.375 8.425 2.405 ;
      RECT 9.055 2.375 9.345 2.405 ;
      RECT 0.315 2.405 5.665 2.695 ;
      RECT 7.675 2.405 9.345 2.695 ;
      RECT 0.315 2.695 0.605 3.235 ;
      RECT 3.075 2.695 3.365 2.725 ;
      RECT 4.915 2.695 5.665 2.725 ;
      RECT 7.675 2.695 8.425 2.725 ;
      RECT 9.055 2.695 9.345 2.725 ;
      RECT 3.535 2.885 4.285 2.915 ;
      RECT 6.295 2.885 6.585 2.915 ;
      RECT 8.595 2.885 8.885 2.915 ;
      RECT 11.355 2.885 12.105 2.915 ;
      RECT 3.535 2.915 12.105 3.205 ;
      RECT 3.535 3.205 4.285 3.235 ;
      RECT 6.295 3.205 6.585 3.745 ;
      RECT 8.595 3.205 8.885 3.745 ;
      RECT 11.355 3.205 12.105 3.235 ;
  END
END rudet_sl__detff_khan

END LIBRARY
