# lsc_inv_2: written by latchshift.lef from tech/template.toml and the cell layouts; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsc_inv_2
  CLASS CORE ;
  FOREIGN lsc_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.610 0.845 1.940 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.235 0.540 0.565 0.870 ;
        RECT 0.235 2.110 0.565 2.190 ;
        RECT 0.235 2.190 1.685 2.360 ;
        RECT 0.235 2.360 0.565 2.440 ;
        RECT 0.315 0.870 0.485 1.120 ;
        RECT 0.315 1.120 1.605 1.290 ;
        RECT 1.355 0.540 1.685 0.870 ;
        RECT 1.355 2.110 1.685 2.190 ;
        RECT 1.355 2.360 1.685 2.440 ;
        RECT 1.435 0.870 1.605 1.120 ;
        RECT 1.435 1.290 1.605 2.110 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 2.110 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.910 0.725 1.010 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.000 3.245 1.920 3.415 ;
      RECT 0.795 0.350 1.125 0.680 ;
      RECT 0.795 2.650 1.125 2.980 ;
      RECT 0.875 0.085 1.045 0.350 ;
      RECT 0.875 2.980 1.045 3.245 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.245 1.765 3.415 ;
  END
END lsc_inv_2

END LIBRARY
