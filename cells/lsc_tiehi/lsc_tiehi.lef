# lsc_tiehi: written by latchshift.lef from tech/template.toml and the cell layouts; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsc_tiehi
  CLASS CORE TIEHIGH ;
  FOREIGN lsc_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 2.110 1.165 2.440 ;
    END
  END HI
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 1.630 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.670 0.725 0.770 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.245 1.440 3.415 ;
      RECT 0.275 0.540 0.605 0.870 ;
      RECT 0.275 2.650 0.605 2.980 ;
      RECT 0.355 0.870 0.525 1.120 ;
      RECT 0.355 1.120 0.885 1.290 ;
      RECT 0.355 2.980 0.525 3.245 ;
      RECT 0.525 0.870 0.605 1.040 ;
      RECT 0.525 1.040 0.555 1.120 ;
      RECT 0.555 1.040 0.885 1.120 ;
      RECT 0.555 1.290 0.885 1.370 ;
      RECT 0.555 1.610 0.885 1.940 ;
      RECT 0.635 1.370 0.805 1.610 ;
      RECT 0.835 0.350 1.165 0.680 ;
      RECT 0.915 0.085 1.085 0.350 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.245 1.285 3.415 ;
  END
END lsc_tiehi

END LIBRARY
