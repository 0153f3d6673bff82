# lsc_cfglatch: written by latchshift.lef from tech/template.toml and the cell layouts; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsc_cfglatch
  CLASS CORE ;
  FOREIGN lsc_cfglatch ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.040 0.565 1.370 ;
        RECT 2.895 1.040 3.065 1.370 ;
      LAYER met1 ;
        RECT 0.070 1.090 3.290 1.320 ;
    END
  END WL
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.445 0.565 0.775 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.895 0.445 3.065 0.775 ;
    END
  END BLB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.875 0.445 1.045 2.915 ;
        RECT 0.875 1.040 1.815 1.370 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.645 1.610 2.585 1.940 ;
        RECT 2.415 0.445 2.585 2.915 ;
    END
  END QN
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 3.550 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.630 0.725 1.730 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.000 3.245 3.360 3.415 ;
      RECT 1.645 0.000 1.815 0.775 ;
      RECT 1.645 2.585 1.815 3.330 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.395 1.120 0.565 1.290 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.245 2.245 3.415 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.245 2.725 3.415 ;
      RECT 2.895 1.120 3.065 1.290 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.245 3.205 3.415 ;
  END
END lsc_cfglatch

END LIBRARY
