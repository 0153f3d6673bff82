# lsc_inv_4: written by latchshift.lef from tech/template.toml and the cell layouts; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsc_inv_4
  CLASS CORE ;
  FOREIGN lsc_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.715 1.040 1.045 1.370 ;
        RECT 0.795 1.370 0.965 1.610 ;
        RECT 0.795 1.370 0.965 1.690 ;
        RECT 0.795 1.610 1.325 1.690 ;
        RECT 0.795 1.690 1.885 1.860 ;
        RECT 0.995 1.860 1.325 1.940 ;
        RECT 1.555 1.610 1.885 1.690 ;
        RECT 1.555 1.860 1.885 1.940 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.540 0.485 0.870 ;
        RECT 0.155 2.110 0.485 2.190 ;
        RECT 0.155 2.190 2.725 2.360 ;
        RECT 0.155 2.360 0.485 2.440 ;
        RECT 0.235 0.870 0.405 2.110 ;
        RECT 1.275 0.540 1.605 0.870 ;
        RECT 1.275 2.110 1.605 2.190 ;
        RECT 1.275 2.360 1.605 2.440 ;
        RECT 1.355 0.870 1.525 1.120 ;
        RECT 1.355 1.120 2.645 1.290 ;
        RECT 2.395 0.540 2.725 0.870 ;
        RECT 2.395 2.110 2.725 2.190 ;
        RECT 2.395 2.360 2.725 2.440 ;
        RECT 2.475 0.870 2.645 1.120 ;
        RECT 2.475 1.290 2.645 2.110 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 3.070 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.390 0.725 1.490 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.880 0.085 ;
      RECT 0.000 3.245 2.880 3.415 ;
      RECT 0.715 0.350 1.045 0.680 ;
      RECT 0.715 2.650 1.045 2.730 ;
      RECT 0.715 2.730 2.165 2.900 ;
      RECT 0.715 2.900 1.045 2.980 ;
      RECT 0.795 0.085 0.965 0.350 ;
      RECT 0.795 2.980 0.965 3.245 ;
      RECT 1.835 0.350 2.165 0.680 ;
      RECT 1.835 2.650 2.165 2.730 ;
      RECT 1.835 2.900 2.165 2.980 ;
      RECT 1.915 0.085 2.085 0.350 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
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
  END
END lsc_inv_4

END LIBRARY
