VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rudet_sc__inv_1
  CLASS CORE ;
  FOREIGN rudet_sc__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.785 0.745 1.055 0.825 ;
      LAYER met1 ;
        RECT 0.785 0.825 1.465 0.995 ;
      LAYER met1 ;
        RECT 0.785 0.995 1.055 1.530 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.705 0.745 1.975 1.280 ;
      LAYER met1 ;
        RECT 1.295 1.280 1.975 1.655 ;
      LAYER met1 ;
        RECT 1.245 1.655 1.975 1.985 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.635 0.315 2.805 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.345 0.085 0.575 0.750 ;
      RECT 1.280 0.355 1.940 0.380 ;
      RECT 1.265 0.380 1.940 0.555 ;
      RECT 1.265 0.555 1.495 0.750 ;
      RECT 1.740 0.555 1.940 0.795 ;
      RECT 0.805 0.795 1.035 1.480 ;
      RECT 1.725 0.795 1.955 1.705 ;
      RECT 0.345 1.610 0.575 2.635 ;
      RECT 1.265 1.610 1.495 1.705 ;
      RECT 1.265 1.705 1.955 1.935 ;
      RECT 1.265 1.935 1.495 2.350 ;
      RECT 0.000 2.635 2.300 2.805 ;
  END
END rudet_sc__inv_1

END LIBRARY
