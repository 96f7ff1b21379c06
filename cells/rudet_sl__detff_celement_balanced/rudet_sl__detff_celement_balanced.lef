VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sl__detff_celement_balanced
  CLASS CORE ;
  FOREIGN rudet_sl__detff_celement_balanced ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.100 BY 4.080 ;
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
        RECT 21.475 1.895 22.100 2.185 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.160 22.100 0.160 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.920 22.100 4.240 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.145 22.100 0.145 ;
      RECT 1.265 0.145 1.495 1.165 ;
      RECT 9.545 0.145 9.775 1.100 ;
      RECT 13.225 0.145 13.455 1.100 ;
      RECT 16.905 0.145 17.135 1.165 ;
      RECT 20.585 0.145 20.815 1.165 ;
      RECT 5.865 0.395 6.095 1.165 ;
      RECT 6.785 0.395 7.015 1.165 ;
      RECT 0.345 0.425 0.575 1.645 ;
      RECT 3.105 0.425 3.335 0.905 ;
      RECT 4.025 0.425 4.255 0.905 ;
      RECT 4.945 0.425 5.175 1.645 ;
      RECT 15.065 0.425 15.295 1.645 ;
      RECT 15.985 0.425 16.215 1.165 ;
      RECT 21.505 0.425 21.735 0.905 ;
      RECT 2.185 0.730 2.415 1.925 ;
      RECT 7.705 0.730 7.935 0.905 ;
      RECT 8.625 0.730 8.855 0.905 ;
      RECT 10.465 0.730 10.695 1.645 ;
      RECT 11.385 0.730 11.615 0.905 ;
      RECT 12.305 0.730 12.535 0.905 ;
      RECT 14.145 0.730 14.375 0.905 ;
      RECT 17.825 0.730 18.055 0.905 ;
      RECT 18.745 0.730 18.975 0.905 ;
      RECT 19.665 0.730 19.895 0.905 ;
      RECT 1.725 0.905 1.955 1.645 ;
      RECT 2.645 0.905 3.335 1.135 ;
      RECT 4.025 0.905 4.715 1.135 ;
      RECT 5.405 0.905 5.635 1.415 ;
      RECT 6.325 0.905 6.555 1.415 ;
      RECT 7.245 0.905 7.935 1.135 ;
      RECT 8.625 0.905 9.315 1.135 ;
      RECT 10.925 0.905 11.615 1.135 ;
      RECT 12.305 0.905 12.995 1.135 ;
      RECT 14.145 0.905 14.835 1.135 ;
      RECT 17.825 0.905 18.515 1.135 ;
      RECT 18.745 0.905 19.435 1.135 ;
      RECT 19.665 0.905 20.355 1.135 ;
      RECT 21.045 0.905 21.735 1.135 ;
      RECT 3.105 1.135 3.335 1.165 ;
      RECT 4.025 1.135 4.255 1.165 ;
      RECT 21.505 1.135 21.735 1.165 ;
      RECT 3.565 1.255 3.795 1.415 ;
      RECT 8.165 1.255 8.395 1.415 ;
      RECT 11.845 1.255 12.075 1.415 ;
      RECT 0.805 1.415 1.495 1.645 ;
      RECT 2.645 1.415 3.795 1.645 ;
      RECT 5.405 1.415 6.095 1.645 ;
      RECT 6.325 1.415 8.855 1.645 ;
      RECT 9.085 1.415 9.775 1.645 ;
      RECT 10.005 1.415 10.235 2.155 ;
      RECT 11.385 1.415 12.075 1.645 ;
      RECT 12.765 1.415 13.455 1.645 ;
      RECT 13.685 1.415 13.915 1.925 ;
      RECT 15.525 1.415 16.215 1.645 ;
      RECT 16.445 1.415 16.675 1.925 ;
      RECT 17.365 1.415 18.055 1.645 ;
      RECT 18.285 1.415 18.515 1.925 ;
      RECT 20.125 1.415 20.355 1.925 ;
      RECT 21.045 1.415 21.275 2.665 ;
      RECT 0.805 1.645 1.035 2.155 ;
      RECT 5.865 1.645 6.095 1.925 ;
      RECT 8.625 1.645 8.855 2.155 ;
      RECT 9.085 1.645 9.315 2.155 ;
      RECT 9.545 1.645 9.775 2.155 ;
      RECT 12.765 1.645 12.995 2.155 ;
      RECT 15.525 1.645 15.755 2.155 ;
      RECT 17.365 1.645 17.595 2.155 ;
      RECT 1.725 1.925 3.795 2.155 ;
      RECT 4.025 1.925 5.635 2.155 ;
      RECT 5.865 1.925 8.395 2.155 ;
      RECT 11.385 1.925 12.075 2.155 ;
      RECT 13.225 1.925 13.915 2.155 ;
      RECT 16.445 1.925 17.135 2.155 ;
      RECT 17.825 1.925 18.515 2.155 ;
      RECT 20.125 1.925 20.815 2.155 ;
      RECT 1.725 2.155 1.955 2.435 ;
      RECT 3.565 2.155 3.795 2.435 ;
      RECT 5.405 2.155 5.635 2.665 ;
      RECT 6.325 2.155 6.555 2.435 ;
      RECT 8.165 2.155 8.395 2.665 ;
      RECT 11.845 2.155 12.075 2.435 ;
      RECT 2.185 2.435 2.875 2.665 ;
      RECT 4.485 2.435 5.175 2.665 ;
      RECT 5.865 2.435 6.095 3.315 ;
      RECT 6.785 2.435 7.015 3.315 ;
      RECT 7.245 2.435 7.935 2.665 ;
      RECT 8.625 2.435 9.315 2.665 ;
      RECT 10.005 2.435 10.695 2.665 ;
      RECT 10.925 2.435 11.615 2.665 ;
      RECT 12.305 2.435 12.995 2.665 ;
      RECT 14.145 2.435 14.835 2.665 ;
      RECT 18.745 2.435 18.975 3.175 ;
      RECT 9.545 2.640 9.775 3.935 ;
      RECT 13.225 2.640 13.455 3.935 ;
      RECT 17.825 2.640 18.055 2.945 ;
      RECT 19.665 2.640 19.895 2.945 ;
      RECT 2.185 2.665 2.415 2.945 ;
      RECT 4.945 2.665 5.175 3.315 ;
      RECT 7.705 2.665 7.935 3.010 ;
      RECT 8.625 2.665 8.855 3.010 ;
      RECT 10.465 2.665 10.695 3.010 ;
      RECT 11.385 2.665 11.615 3.010 ;
      RECT 12.305 2.665 12.535 3.010 ;
      RECT 14.145 2.665 14.375 3.010 ;
      RECT 0.345 2.745 0.575 2.945 ;
      RECT 1.265 2.745 1.495 3.935 ;
      RECT 3.105 2.745 3.335 2.945 ;
      RECT 4.025 2.745 4.255 2.945 ;
      RECT 15.065 2.745 15.295 2.945 ;
      RECT 15.985 2.745 16.215 3.485 ;
      RECT 16.905 2.745 17.135 3.935 ;
      RECT 20.585 2.745 20.815 3.935 ;
      RECT 21.505 2.745 21.735 3.685 ;
      RECT 0.345 2.945 1.035 3.175 ;
      RECT 1.725 2.945 2.415 3.175 ;
      RECT 3.105 2.945 3.795 3.175 ;
      RECT 4.025 2.945 4.715 3.175 ;
      RECT 15.065 2.945 15.755 3.175 ;
      RECT 17.825 2.945 18.515 3.175 ;
      RECT 19.205 2.945 19.895 3.175 ;
      RECT 0.345 3.175 0.575 3.485 ;
      RECT 3.105 3.175 3.335 3.485 ;
      RECT 4.025 3.175 4.255 3.485 ;
      RECT 15.065 3.175 15.295 3.485 ;
      RECT 18.285 3.175 18.515 3.455 ;
      RECT 19.205 3.175 19.435 3.455 ;
      RECT 18.285 3.455 19.435 3.685 ;
      RECT 0.000 3.935 22.100 4.225 ;
    LAYER met1 ;
      RECT 4.915 0.335 5.205 2.385 ;
      RECT 9.055 0.335 9.805 0.685 ;
      RECT 10.435 0.335 11.185 0.685 ;
      RECT 5.835 0.345 6.125 3.225 ;
      RECT 6.755 0.345 7.045 3.235 ;
      RECT 9.515 0.685 9.805 2.205 ;
      RECT 10.435 0.685 10.725 2.385 ;
      RECT 0.775 0.845 1.525 1.695 ;
      RECT 3.075 0.845 3.365 0.855 ;
      RECT 7.675 0.845 7.965 0.855 ;
      RECT 9.975 0.845 10.265 2.205 ;
      RECT 15.495 0.845 16.245 1.695 ;
      RECT 16.875 0.845 17.625 1.195 ;
      RECT 17.795 0.845 18.545 1.195 ;
      RECT 19.635 0.845 20.385 1.195 ;
      RECT 0.315 0.855 0.605 2.895 ;
      RECT 1.695 0.855 1.985 2.895 ;
      RECT 2.615 0.855 3.365 1.185 ;
      RECT 3.995 0.855 4.745 1.185 ;
      RECT 5.375 0.855 5.665 1.705 ;
      RECT 6.295 0.855 6.585 3.235 ;
      RECT 7.215 0.855 7.965 1.185 ;
      RECT 8.595 0.855 9.345 1.185 ;
      RECT 10.895 0.855 11.645 1.185 ;
      RECT 12.275 0.855 13.025 1.185 ;
      RECT 14.115 0.855 14.865 1.705 ;
      RECT 15.035 0.855 15.325 2.895 ;
      RECT 18.715 0.855 19.465 1.185 ;
      RECT 21.015 0.855 21.765 1.185 ;
      RECT 3.075 1.185 3.365 2.895 ;
      RECT 3.995 1.185 4.285 1.875 ;
      RECT 7.675 1.185 7.965 2.385 ;
      RECT 9.055 1.185 9.345 2.385 ;
      RECT 10.895 1.185 11.185 2.385 ;
      RECT 12.275 1.185 12.565 2.385 ;
      RECT 18.715 1.185 19.005 2.885 ;
      RECT 21.475 1.185 21.765 3.735 ;
      RECT 17.335 1.195 17.625 1.365 ;
      RECT 8.135 1.355 8.425 2.715 ;
      RECT 11.815 1.355 12.105 1.365 ;
      RECT 12.735 1.355 13.025 1.365 ;
      RECT 2.615 1.365 2.905 2.385 ;
      RECT 8.595 1.365 8.885 2.215 ;
      RECT 11.355 1.365 12.105 1.695 ;
      RECT 12.735 1.365 13.485 1.695 ;
      RECT 17.335 1.365 18.085 1.695 ;
      RECT 11.815 1.695 12.105 1.705 ;
      RECT 12.735 1.695 13.025 1.705 ;
      RECT 14.115 1.705 14.405 2.385 ;
      RECT 11.355 1.865 11.645 1.875 ;
      RECT 17.795 1.865 18.545 2.215 ;
      RECT 3.995 1.875 4.745 2.205 ;
      RECT 5.375 1.875 5.665 3.235 ;
      RECT 11.355 1.875 12.105 2.205 ;
      RECT 13.195 1.875 13.945 2.725 ;
      RECT 16.415 1.875 17.165 2.725 ;
      RECT 20.095 1.875 20.845 2.725 ;
      RECT 21.015 1.875 21.305 3.745 ;
      RECT 3.995 2.205 4.285 2.895 ;
      RECT 11.355 2.205 11.645 2.215 ;
      RECT 2.155 2.385 2.905 2.715 ;
      RECT 4.455 2.385 5.205 2.715 ;
      RECT 7.215 2.385 7.965 2.715 ;
      RECT 8.595 2.385 9.345 2.715 ;
      RECT 9.975 2.385 10.725 2.715 ;
      RECT 10.895 2.385 11.645 2.715 ;
      RECT 12.275 2.385 13.025 2.715 ;
      RECT 14.115 2.385 14.865 2.715 ;
      RECT 2.155 2.715 2.445 2.895 ;
      RECT 10.895 2.715 11.185 2.725 ;
      RECT 18.715 2.885 19.465 3.235 ;
      RECT 0.315 2.895 1.065 3.225 ;
      RECT 1.695 2.895 2.445 3.225 ;
      RECT 3.075 2.895 3.825 3.225 ;
      RECT 3.995 2.895 4.745 3.225 ;
      RECT 15.035 2.895 15.785 3.225 ;
      RECT 15.035 3.225 15.325 3.235 ;
    LAYER met2 ;
      RECT 4.915 0.335 5.205 0.875 ;
      RECT 9.055 0.335 9.805 0.365 ;
      RECT 10.435 0.335 11.185 0.365 ;
      RECT 9.055 0.365 11.185 0.655 ;
      RECT 9.055 0.655 9.805 0.685 ;
      RECT 10.435 0.655 11.185 0.685 ;
      RECT 0.775 0.845 1.525 0.875 ;
      RECT 3.075 0.845 3.365 0.875 ;
      RECT 7.675 0.845 7.965 0.875 ;
      RECT 9.975 0.845 10.265 0.875 ;
      RECT 15.495 0.845 16.245 0.875 ;
      RECT 16.875 0.845 17.625 0.875 ;
      RECT 17.795 0.845 18.545 0.875 ;
      RECT 19.635 0.845 20.385 0.875 ;
      RECT 0.605 0.875 3.365 1.165 ;
      RECT 4.915 0.875 17.625 1.165 ;
      RECT 17.795 0.875 20.385 1.165 ;
      RECT 0.775 1.165 1.525 1.195 ;
      RECT 3.075 1.165 3.365 1.195 ;
      RECT 4.915 1.165 5.205 1.195 ;
      RECT 7.675 1.165 7.965 1.195 ;
      RECT 9.975 1.165 10.265 1.195 ;
      RECT 15.495 1.165 16.245 1.195 ;
      RECT 16.875 1.165 17.625 1.195 ;
      RECT 17.795 1.165 18.545 1.195 ;
      RECT 19.635 1.165 20.385 1.195 ;
      RECT 0.315 1.355 0.605 1.385 ;
      RECT 5.375 1.355 5.665 1.385 ;
      RECT 5.835 1.355 6.125 1.895 ;
      RECT 8.135 1.355 8.425 1.385 ;
      RECT 11.815 1.355 12.105 1.385 ;
      RECT 12.735 1.355 13.025 1.385 ;
      RECT 14.115 1.355 14.865 1.385 ;
      RECT 0.315 1.385 5.665 1.675 ;
      RECT 8.135 1.385 12.105 1.675 ;
      RECT 12.735 1.385 14.865 1.675 ;
      RECT 0.315 1.675 0.605 1.705 ;
      RECT 5.375 1.675 5.665 1.705 ;
      RECT 8.135 1.675 8.425 2.215 ;
      RECT 11.815 1.675 12.105 1.705 ;
      RECT 12.735 1.675 13.025 1.705 ;
      RECT 14.115 1.675 14.865 1.705 ;
      RECT 8.595 1.865 8.885 1.895 ;
      RECT 11.355 1.865 11.645 1.895 ;
      RECT 17.795 1.865 18.545 1.895 ;
      RECT 21.475 1.865 21.765 1.895 ;
      RECT 0.605 1.895 6.125 2.185 ;
      RECT 8.595 1.895 11.645 2.185 ;
      RECT 17.795 1.895 21.475 2.185 ;
      RECT 5.835 2.185 6.125 2.215 ;
      RECT 8.595 2.185 8.885 2.215 ;
      RECT 11.355 2.185 11.645 2.215 ;
      RECT 17.795 2.185 18.545 2.215 ;
      RECT 21.475 2.185 21.765 2.725 ;
      RECT 5.375 2.375 5.665 2.405 ;
      RECT 6.295 2.375 6.585 2.405 ;
      RECT 6.755 2.375 7.045 2.405 ;
      RECT 10.895 2.375 11.185 2.405 ;
      RECT 13.195 2.375 13.945 2.405 ;
      RECT 16.415 2.375 17.165 2.405 ;
      RECT 20.095 2.375 20.845 2.405 ;
      RECT 5.375 2.405 6.585 2.695 ;
      RECT 6.755 2.405 20.845 2.695 ;
      RECT 5.375 2.695 5.665 3.235 ;
      RECT 6.295 2.695 6.585 3.235 ;
      RECT 6.755 2.695 7.045 3.235 ;
      RECT 10.895 2.695 11.185 2.725 ;
      RECT 13.195 2.695 13.945 2.725 ;
      RECT 16.415 2.695 17.165 2.725 ;
      RECT 20.095 2.695 20.845 2.725 ;
      RECT 15.035 2.885 15.325 2.915 ;
      RECT 18.715 2.885 19.465 2.915 ;
      RECT 21.015 2.885 21.305 2.915 ;
      RECT 15.035 2.915 21.305 3.205 ;
      RECT 15.035 3.205 15.325 3.235 ;
      RECT 18.715 3.205 19.465 3.235 ;
      RECT 21.015 3.205 21.305 3.745 ;
  END
END rudet_sl__detff_celement_balanced

END LIBRARY
