# lsc_pgen: written by latchshift.lef from tech/template.toml and the cell layouts; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsc_pgen
  CLASS CORE ;
  FOREIGN lsc_pgen ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.805 1.610 0.975 1.940 ;
    END
  END CLK
  PIN CKP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.065 1.405 8.155 1.575 ;
    END
  END CKP
  PIN CKPB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.185 0.775 4.355 2.210 ;
    END
  END CKPB
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 8.640 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 8.640 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.640 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 8.830 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 4.270 0.725 4.370 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 8.640 0.085 ;
      RECT 0.000 3.245 8.640 3.415 ;
      RECT 0.395 0.415 0.565 2.915 ;
      RECT 0.395 1.120 1.275 1.290 ;
      RECT 0.925 0.000 1.095 0.745 ;
      RECT 0.925 2.585 1.095 2.915 ;
      RECT 1.105 1.040 1.275 1.370 ;
      RECT 1.515 0.415 1.685 2.915 ;
      RECT 1.515 1.120 2.245 1.290 ;
      RECT 2.075 0.000 2.245 0.745 ;
      RECT 2.075 1.040 2.245 1.370 ;
      RECT 2.075 2.585 2.245 2.915 ;
      RECT 2.605 0.415 2.775 2.915 ;
      RECT 2.605 1.120 3.335 1.290 ;
      RECT 3.165 0.000 3.335 0.775 ;
      RECT 3.165 1.040 3.335 1.370 ;
      RECT 3.165 2.205 3.335 2.375 ;
      RECT 3.165 2.210 3.335 2.880 ;
      RECT 3.645 2.210 3.815 2.880 ;
      RECT 3.825 1.610 3.995 1.940 ;
      RECT 4.185 0.445 4.355 2.880 ;
      RECT 4.525 1.610 4.695 1.940 ;
      RECT 5.025 0.000 5.195 0.775 ;
      RECT 5.025 1.040 5.195 1.370 ;
      RECT 5.025 1.610 5.195 2.375 ;
      RECT 5.585 0.000 5.755 0.745 ;
      RECT 5.585 2.210 5.755 2.880 ;
      RECT 6.065 0.415 6.235 2.880 ;
      RECT 6.545 0.000 6.715 0.745 ;
      RECT 6.545 2.210 6.715 2.880 ;
      RECT 7.025 0.415 7.195 2.880 ;
      RECT 7.505 0.000 7.675 0.745 ;
      RECT 7.505 2.210 7.675 2.880 ;
      RECT 7.985 0.415 8.155 2.880 ;
    LAYER met1 ;
      RECT 0.745 1.660 1.035 1.890 ;
      RECT 0.880 2.550 1.140 2.890 ;
      RECT 0.890 1.705 4.610 1.845 ;
      RECT 2.030 2.550 2.290 2.890 ;
      RECT 3.105 1.090 3.395 1.320 ;
      RECT 3.105 2.175 3.395 2.405 ;
      RECT 3.250 1.135 5.110 1.275 ;
      RECT 3.250 2.220 5.110 2.360 ;
      RECT 3.600 2.550 3.860 2.890 ;
      RECT 3.765 1.660 4.055 1.890 ;
      RECT 4.125 2.175 4.415 2.405 ;
      RECT 4.465 1.660 4.755 1.890 ;
      RECT 4.965 1.090 5.255 1.320 ;
      RECT 4.965 2.175 5.255 2.405 ;
      RECT 5.540 2.550 5.800 2.890 ;
      RECT 6.500 2.550 6.760 2.890 ;
      RECT 7.460 2.550 7.720 2.890 ;
  END
END lsc_pgen

END LIBRARY
