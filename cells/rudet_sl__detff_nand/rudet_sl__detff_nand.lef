VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__detff_nand
  CLASS CORE ;
  FOREIGN rudet_sl__detff_nand ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.400 BY 4.080 ;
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
        RECT 19.635 1.895 20.400 2.185 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 20.400 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 20.400 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 20.400 0.145 ;
      RECT 0.345 0.145 0.575 1.165 ;
      RECT 6.785 0.145 7.015 1.100 ;
      RECT 10.465 0.145 10.695 1.100 ;
      RECT 14.145 0.145 14.375 1.165 ;
      RECT 16.905 0.145 17.135 1.165 ;
      RECT 19.665 0.145 19.895 1.165 ;
      RECT 2.185 0.395 2.415 1.165 ;
      RECT 3.105 0.395 3.335 1.165 ;
      RECT 4.025 0.395 4.255 1.165 ;
      RECT 5.405 0.395 5.635 1.415 ;
      RECT 1.265 0.425 1.495 0.905 ;
      RECT 12.305 0.425 12.535 1.645 ;
      RECT 13.225 0.425 13.455 1.165 ;
      RECT 15.065 0.425 15.295 0.905 ;
      RECT 15.985 0.425 16.215 1.165 ;
      RECT 17.825 0.425 18.055 0.905 ;
      RECT 18.745 0.425 18.975 1.165 ;
      RECT 4.945 0.730 5.175 0.905 ;
      RECT 5.865 0.730 6.095 0.905 ;
      RECT 7.705 0.730 7.935 1.645 ;
      RECT 8.625 0.730 8.855 1.645 ;
      RECT 9.545 0.730 9.775 0.905 ;
      RECT 11.385 0.730 11.615 0.905 ;
      RECT 1.265 0.905 1.955 1.415 ;
      RECT 3.565 0.905 3.795 1.415 ;
      RECT 4.485 0.905 5.175 1.135 ;
      RECT 5.865 0.905 6.555 1.135 ;
      RECT 9.085 0.905 9.315 1.645 ;
      RECT 9.545 0.905 10.235 1.135 ;
      RECT 11.385 0.905 12.075 1.135 ;
      RECT 15.065 0.905 15.755 1.135 ;
      RECT 17.825 0.905 18.515 1.135 ;
      RECT 15.065 1.135 15.295 1.165 ;
      RECT 17.825 1.135 18.055 1.165 ;
      RECT 2.645 1.255 2.875 1.415 ;
      RECT 0.345 1.415 1.035 1.645 ;
      RECT 1.265 1.415 3.335 1.645 ;
      RECT 3.565 1.415 5.635 1.645 ;
      RECT 6.325 1.415 6.555 1.925 ;
      RECT 6.785 1.415 7.475 1.645 ;
      RECT 8.165 1.415 8.395 1.925 ;
      RECT 10.005 1.415 10.235 2.155 ;
      RECT 10.925 1.415 11.155 1.925 ;
      RECT 12.765 1.415 13.455 1.645 ;
      RECT 13.685 1.415 14.375 1.645 ;
      RECT 15.525 1.415 15.755 1.925 ;
      RECT 16.445 1.415 17.135 1.645 ;
      RECT 18.285 1.415 18.515 1.925 ;
      RECT 19.205 1.415 19.895 1.645 ;
      RECT 0.805 1.645 1.035 1.925 ;
      RECT 3.105 1.645 3.335 1.925 ;
      RECT 7.245 1.645 7.475 2.155 ;
      RECT 12.765 1.645 12.995 2.155 ;
      RECT 13.685 1.645 13.915 2.155 ;
      RECT 16.445 1.645 16.675 2.155 ;
      RECT 19.205 1.645 19.435 2.155 ;
      RECT 0.805 1.925 2.875 2.155 ;
      RECT 3.105 1.925 5.635 2.155 ;
      RECT 6.325 1.925 7.015 2.155 ;
      RECT 8.165 1.925 9.315 2.155 ;
      RECT 10.465 1.925 11.155 2.155 ;
      RECT 15.065 1.925 15.755 2.155 ;
      RECT 17.825 1.925 18.515 2.155 ;
      RECT 2.645 2.155 2.875 2.665 ;
      RECT 3.565 2.155 3.795 2.435 ;
      RECT 5.405 2.155 5.635 2.665 ;
      RECT 9.085 2.155 9.315 2.435 ;
      RECT 1.725 2.435 2.415 2.665 ;
      RECT 3.105 2.435 3.335 3.315 ;
      RECT 4.025 2.435 4.255 3.315 ;
      RECT 4.485 2.435 5.175 2.665 ;
      RECT 5.865 2.435 6.555 2.665 ;
      RECT 7.245 2.435 7.935 2.665 ;
      RECT 8.165 2.435 8.855 2.665 ;
      RECT 9.545 2.435 10.235 2.665 ;
      RECT 11.385 2.435 12.075 2.665 ;
      RECT 13.225 2.435 13.915 2.665 ;
      RECT 15.985 2.435 16.675 2.665 ;
      RECT 12.305 2.575 12.535 3.935 ;
      RECT 14.145 2.575 14.375 3.935 ;
      RECT 15.065 2.575 15.295 3.935 ;
      RECT 16.905 2.575 17.135 3.935 ;
      RECT 6.785 2.640 7.015 3.935 ;
      RECT 10.465 2.640 10.695 3.935 ;
      RECT 2.185 2.665 2.415 3.315 ;
      RECT 4.945 2.665 5.175 3.010 ;
      RECT 5.865 2.665 6.095 3.010 ;
      RECT 7.705 2.665 7.935 3.010 ;
      RECT 8.625 2.665 8.855 3.010 ;
      RECT 9.545 2.665 9.775 3.010 ;
      RECT 11.385 2.665 11.615 3.010 ;
      RECT 13.225 2.665 13.455 3.315 ;
      RECT 15.985 2.665 16.215 3.315 ;
      RECT 0.345 2.745 0.575 3.935 ;
      RECT 1.265 2.745 1.495 2.945 ;
      RECT 17.825 2.745 18.055 3.935 ;
      RECT 18.745 2.745 18.975 2.945 ;
      RECT 19.665 2.745 19.895 3.935 ;
      RECT 1.265 2.945 1.955 3.175 ;
      RECT 18.745 2.945 19.435 3.175 ;
      RECT 1.265 3.175 1.495 3.485 ;
      RECT 18.745 3.175 18.975 3.485 ;
      RECT 0.000 3.935 20.400 4.225 ;
    LAYER met1 ;
      RECT 5.375 0.335 6.125 0.685 ;
      RECT 8.135 0.335 8.885 0.685 ;
      RECT 13.655 0.335 14.405 0.685 ;
      RECT 2.155 0.345 2.445 0.845 ;
      RECT 3.075 0.345 3.365 3.225 ;
      RECT 3.995 0.345 4.285 3.235 ;
      RECT 5.375 0.685 5.665 1.185 ;
      RECT 8.135 0.685 8.425 2.205 ;
      RECT 13.655 0.685 13.945 1.365 ;
      RECT 0.315 0.845 1.065 1.695 ;
      RECT 2.155 0.845 2.905 1.195 ;
      RECT 4.915 0.845 5.205 0.855 ;
      RECT 6.755 0.845 7.505 1.695 ;
      RECT 12.735 0.845 13.485 1.695 ;
      RECT 14.575 0.845 16.245 1.195 ;
      RECT 19.175 0.845 19.925 1.695 ;
      RECT 1.235 0.855 1.985 1.695 ;
      RECT 3.535 0.855 3.825 3.235 ;
      RECT 4.455 0.855 5.205 1.185 ;
      RECT 5.835 0.855 6.585 1.185 ;
      RECT 7.675 0.855 7.965 1.865 ;
      RECT 8.595 0.855 8.885 2.385 ;
      RECT 9.055 0.855 9.345 2.215 ;
      RECT 9.515 0.855 10.265 1.185 ;
      RECT 11.355 0.855 12.105 1.185 ;
      RECT 12.275 0.855 12.565 1.865 ;
      RECT 17.795 0.855 18.545 1.185 ;
      RECT 4.915 1.185 5.205 2.385 ;
      RECT 5.835 1.185 6.125 2.385 ;
      RECT 9.515 1.185 9.805 2.385 ;
      RECT 11.355 1.185 11.645 1.865 ;
      RECT 17.795 1.185 18.085 1.355 ;
      RECT 2.155 1.195 2.445 2.385 ;
      RECT 15.955 1.195 16.245 2.385 ;
      RECT 5.375 1.355 5.665 2.715 ;
      RECT 16.415 1.355 17.165 1.705 ;
      RECT 17.335 1.355 18.085 1.705 ;
      RECT 9.975 1.365 10.265 2.215 ;
      RECT 13.655 1.365 14.405 1.695 ;
      RECT 1.235 1.695 1.525 2.895 ;
      RECT 6.295 1.865 6.585 1.875 ;
      RECT 7.215 1.865 7.965 1.875 ;
      RECT 11.355 1.865 12.105 2.715 ;
      RECT 12.275 1.865 13.945 2.215 ;
      RECT 18.255 1.865 18.545 1.875 ;
      RECT 18.715 1.865 19.465 2.215 ;
      RECT 2.615 1.875 2.905 3.235 ;
      RECT 6.295 1.875 7.965 2.205 ;
      RECT 10.435 1.875 11.185 2.725 ;
      RECT 15.035 1.875 15.785 2.725 ;
      RECT 17.795 1.875 18.545 2.205 ;
      RECT 6.295 2.205 6.585 2.215 ;
      RECT 7.215 2.205 7.965 2.715 ;
      RECT 18.255 2.205 18.545 2.215 ;
      RECT 13.195 2.215 13.945 2.715 ;
      RECT 18.715 2.215 19.005 2.895 ;
      RECT 1.695 2.385 2.445 2.715 ;
      RECT 4.455 2.385 5.205 2.715 ;
      RECT 5.835 2.385 6.585 2.715 ;
      RECT 8.135 2.385 8.885 2.715 ;
      RECT 9.515 2.385 10.265 2.715 ;
      RECT 15.955 2.385 16.705 2.715 ;
      RECT 8.595 2.715 8.885 2.725 ;
      RECT 1.235 2.895 1.985 3.225 ;
      RECT 18.715 2.895 19.465 3.225 ;
    LAYER met2 ;
      RECT 5.375 0.335 6.125 0.365 ;
      RECT 8.135 0.335 8.885 0.365 ;
      RECT 13.655 0.335 14.405 0.365 ;
      RECT 5.375 0.365 14.405 0.655 ;
      RECT 5.375 0.655 6.125 0.685 ;
      RECT 8.135 0.655 8.885 0.685 ;
      RECT 13.655 0.655 14.405 0.685 ;
      RECT 0.315 0.845 1.065 0.875 ;
      RECT 2.155 0.845 2.905 0.875 ;
      RECT 4.915 0.845 5.205 0.875 ;
      RECT 6.755 0.845 7.505 0.875 ;
      RECT 12.735 0.845 13.485 0.875 ;
      RECT 14.575 0.845 16.245 0.875 ;
      RECT 19.175 0.845 19.925 0.875 ;
      RECT 0.605 0.875 1.065 1.165 ;
      RECT 2.155 0.875 13.485 1.165 ;
      RECT 14.575 0.875 19.925 1.165 ;
      RECT 0.315 1.165 1.065 1.195 ;
      RECT 2.155 1.165 2.905 1.195 ;
      RECT 4.915 1.165 5.205 1.195 ;
      RECT 6.755 1.165 7.505 1.195 ;
      RECT 12.735 1.165 13.485 1.195 ;
      RECT 14.575 1.165 16.245 1.195 ;
      RECT 19.175 1.165 19.925 1.195 ;
      RECT 3.075 1.355 3.365 1.895 ;
      RECT 5.375 1.355 5.665 1.385 ;
      RECT 9.055 1.355 9.345 1.385 ;
      RECT 16.415 1.355 17.165 1.385 ;
      RECT 17.335 1.355 18.085 1.385 ;
      RECT 5.375 1.385 17.165 1.675 ;
      RECT 17.335 1.385 19.005 1.675 ;
      RECT 5.375 1.675 5.665 2.215 ;
      RECT 9.055 1.675 9.345 2.215 ;
      RECT 16.415 1.675 17.165 1.705 ;
      RECT 17.335 1.675 18.085 1.705 ;
      RECT 18.715 1.675 19.005 1.865 ;
      RECT 6.295 1.865 6.585 1.895 ;
      RECT 7.215 1.865 7.965 1.895 ;
      RECT 9.975 1.865 10.265 1.895 ;
      RECT 11.355 1.865 12.105 1.895 ;
      RECT 12.275 1.865 13.945 1.895 ;
      RECT 18.255 1.865 18.545 1.895 ;
      RECT 18.715 1.865 19.465 1.895 ;
      RECT 0.605 1.895 3.365 2.185 ;
      RECT 6.295 1.895 7.965 2.185 ;
      RECT 9.975 1.895 12.105 2.185 ;
      RECT 12.275 1.895 18.545 2.185 ;
      RECT 18.715 1.895 19.635 2.185 ;
      RECT 3.075 2.185 3.365 2.215 ;
      RECT 6.295 2.185 6.585 2.215 ;
      RECT 7.215 2.185 7.965 2.215 ;
      RECT 9.975 2.185 10.265 2.215 ;
      RECT 11.355 2.185 12.105 2.215 ;
      RECT 12.275 2.185 13.945 2.215 ;
      RECT 18.255 2.185 18.545 2.215 ;
      RECT 18.715 2.185 19.465 2.215 ;
      RECT 2.615 2.375 2.905 2.405 ;
      RECT 3.535 2.375 3.825 2.405 ;
      RECT 3.995 2.375 4.285 2.405 ;
      RECT 8.595 2.375 8.885 2.405 ;
      RECT 10.435 2.375 11.185 2.405 ;
      RECT 15.035 2.375 15.785 2.405 ;
      RECT 2.615 2.405 3.825 2.695 ;
      RECT 3.995 2.405 15.785 2.695 ;
      RECT 2.615 2.695 2.905 3.235 ;
      RECT 3.535 2.695 3.825 3.235 ;
      RECT 3.995 2.695 4.285 3.235 ;
      RECT 8.595 2.695 8.885 2.725 ;
      RECT 10.435 2.695 11.185 2.725 ;
      RECT 15.035 2.695 15.785 2.725 ;
  END
END rudet_sl__detff_nand

END LIBRARY
