# lsc_cbmux4l: written by latchshift.lef from tech/template.toml and the cell layouts; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsc_cbmux4l
  CLASS CORE ;
  FOREIGN lsc_cbmux4l ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.445 0.565 2.880 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.915 0.445 2.085 2.880 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.555 0.445 4.725 2.880 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.075 0.445 6.245 2.880 ;
    END
  END D3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.735 1.610 0.905 1.940 ;
        RECT 1.575 1.040 1.745 1.370 ;
        RECT 4.895 1.610 5.065 1.940 ;
        RECT 5.735 1.040 5.905 1.370 ;
      LAYER mcon ;
        RECT 0.735 1.690 0.905 1.860 ;
        RECT 1.575 1.120 1.745 1.290 ;
        RECT 4.895 1.690 5.065 1.860 ;
        RECT 5.735 1.120 5.905 1.290 ;
      LAYER met1 ;
        RECT 0.660 1.645 0.980 1.905 ;
        RECT 0.705 1.630 1.775 1.920 ;
        RECT 1.545 1.060 1.775 1.920 ;
        RECT 4.820 1.645 5.140 1.905 ;
        RECT 4.865 1.630 5.935 1.920 ;
        RECT 5.705 1.060 5.935 1.920 ;
      LAYER via ;
        RECT 0.745 1.700 0.895 1.850 ;
        RECT 4.905 1.700 5.055 1.850 ;
      LAYER met2 ;
        RECT 0.660 1.645 5.140 1.905 ;
    END
  END S0
  PIN S0N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.735 1.040 0.905 1.370 ;
        RECT 4.895 1.040 5.065 1.370 ;
      LAYER mcon ;
        RECT 0.735 1.120 0.905 1.290 ;
        RECT 4.895 1.120 5.065 1.290 ;
      LAYER met1 ;
        RECT 0.660 1.075 0.980 1.335 ;
        RECT 4.820 1.075 5.140 1.335 ;
      LAYER via ;
        RECT 0.745 1.130 0.895 1.280 ;
        RECT 4.905 1.130 5.055 1.280 ;
      LAYER met2 ;
        RECT 0.660 1.075 5.140 1.335 ;
    END
  END S0N
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.815 1.610 2.985 1.940 ;
        RECT 3.655 1.040 3.825 1.370 ;
      LAYER mcon ;
        RECT 2.815 1.690 2.985 1.860 ;
        RECT 3.655 1.120 3.825 1.290 ;
      LAYER met1 ;
        RECT 2.785 1.630 3.855 1.920 ;
        RECT 3.625 1.060 3.855 1.920 ;
    END
  END S1
  PIN S1N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.815 1.040 2.985 1.370 ;
    END
  END S1N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.235 0.445 3.405 2.880 ;
    END
  END Z
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 6.720 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 6.720 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.720 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 6.910 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 3.310 0.725 3.410 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.720 0.085 ;
      RECT 0.000 3.245 6.720 3.415 ;
      RECT 1.155 0.445 1.325 2.880 ;
      RECT 2.475 0.445 2.645 2.880 ;
      RECT 3.995 0.445 4.165 2.880 ;
      RECT 5.315 0.445 5.485 2.880 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.155 0.525 1.325 0.695 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.245 2.245 3.415 ;
      RECT 2.475 0.525 2.645 0.695 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.245 2.725 3.415 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.245 3.205 3.415 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.245 3.685 3.415 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 0.525 4.165 0.695 ;
      RECT 3.995 3.245 4.165 3.415 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.245 4.645 3.415 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 4.955 3.245 5.125 3.415 ;
      RECT 5.315 0.525 5.485 0.695 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 3.245 5.605 3.415 ;
      RECT 5.915 -0.085 6.085 0.085 ;
      RECT 5.915 3.245 6.085 3.415 ;
      RECT 6.395 -0.085 6.565 0.085 ;
      RECT 6.395 3.245 6.565 3.415 ;
    LAYER met1 ;
      RECT 1.095 0.465 2.705 0.755 ;
      RECT 3.935 0.465 5.545 0.755 ;
  END
END lsc_cbmux4l

END LIBRARY
