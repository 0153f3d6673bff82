# latchshift: written by latchshift.lef from tech/template.toml and the cell layouts; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsc_buf_1
  CLASS CORE ;
  FOREIGN lsc_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.745 1.610 0.915 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 0.445 1.585 2.880 ;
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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.920 2.870 ;
    END
  END VDDL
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
      RECT 0.395 0.445 0.565 2.880 ;
      RECT 0.395 1.040 1.245 1.370 ;
      RECT 0.875 0.000 1.045 0.775 ;
      RECT 0.875 2.210 1.045 3.330 ;
  END
END lsc_buf_1

MACRO lsc_buf_2
  CLASS CORE ;
  FOREIGN lsc_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.745 1.610 0.915 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 0.445 1.585 2.880 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 2.400 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 2.590 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.150 0.725 1.250 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.245 2.400 3.415 ;
      RECT 0.395 0.445 0.565 2.880 ;
      RECT 0.395 1.040 1.245 1.370 ;
      RECT 0.875 0.000 1.045 0.775 ;
      RECT 0.875 2.210 1.045 3.330 ;
      RECT 1.895 0.000 2.065 0.775 ;
      RECT 1.895 2.210 2.065 3.330 ;
  END
END lsc_buf_2

MACRO lsc_buf_4
  CLASS CORE ;
  FOREIGN lsc_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.745 1.610 0.915 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 0.445 1.585 2.880 ;
        RECT 1.415 1.405 2.545 1.575 ;
        RECT 2.375 0.445 2.545 2.880 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 3.360 2.870 ;
    END
  END VDDL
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
      RECT 0.395 0.445 0.565 2.880 ;
      RECT 0.395 1.040 1.245 1.370 ;
      RECT 0.875 0.000 1.045 0.775 ;
      RECT 0.875 2.210 1.045 3.330 ;
      RECT 1.895 0.000 2.065 0.775 ;
      RECT 1.895 2.210 2.065 3.330 ;
      RECT 2.855 0.000 3.025 0.775 ;
      RECT 2.855 2.210 3.025 3.330 ;
  END
END lsc_buf_4

MACRO lsc_bufl_1
  CLASS CORE ;
  FOREIGN lsc_bufl_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.745 1.610 0.915 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 0.445 1.585 2.880 ;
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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.920 2.870 ;
    END
  END VDDL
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
      RECT 0.395 0.445 0.565 2.880 ;
      RECT 0.395 1.040 1.245 1.370 ;
      RECT 0.875 0.000 1.045 0.775 ;
      RECT 0.875 2.210 1.045 2.880 ;
    LAYER met1 ;
      RECT 0.830 2.550 1.090 2.890 ;
  END
END lsc_bufl_1

MACRO lsc_bufl_2
  CLASS CORE ;
  FOREIGN lsc_bufl_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.745 1.610 0.915 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 0.445 1.585 2.880 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 2.400 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 2.590 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.150 0.725 1.250 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.245 2.400 3.415 ;
      RECT 0.395 0.445 0.565 2.880 ;
      RECT 0.395 1.040 1.245 1.370 ;
      RECT 0.875 0.000 1.045 0.775 ;
      RECT 0.875 2.210 1.045 2.880 ;
      RECT 1.895 0.000 2.065 0.775 ;
      RECT 1.895 2.210 2.065 2.880 ;
    LAYER met1 ;
      RECT 0.830 2.550 1.090 2.890 ;
      RECT 1.850 2.550 2.110 2.890 ;
  END
END lsc_bufl_2

MACRO lsc_bufl_4
  CLASS CORE ;
  FOREIGN lsc_bufl_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.745 1.610 0.915 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 0.445 1.585 2.880 ;
        RECT 1.415 1.405 2.545 1.575 ;
        RECT 2.375 0.445 2.545 2.880 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 3.360 2.870 ;
    END
  END VDDL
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
      RECT 0.395 0.445 0.565 2.880 ;
      RECT 0.395 1.040 1.245 1.370 ;
      RECT 0.875 0.000 1.045 0.775 ;
      RECT 0.875 2.210 1.045 2.880 ;
      RECT 1.895 0.000 2.065 0.775 ;
      RECT 1.895 2.210 2.065 2.880 ;
      RECT 2.855 0.000 3.025 0.775 ;
      RECT 2.855 2.210 3.025 2.880 ;
    LAYER met1 ;
      RECT 0.830 2.550 1.090 2.890 ;
      RECT 1.850 2.550 2.110 2.890 ;
      RECT 2.810 2.550 3.070 2.890 ;
  END
END lsc_bufl_4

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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 3.360 2.870 ;
    END
  END VDDL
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
      RECT 0.395 1.040 0.565 1.370 ;
      RECT 1.645 0.000 1.815 0.775 ;
      RECT 1.645 2.585 1.815 3.330 ;
      RECT 2.895 1.040 3.065 1.370 ;
  END
END lsc_cfglatch

MACRO lsc_fill_1
  CLASS CORE SPACER ;
  FOREIGN lsc_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 0.480 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 0.670 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.190 0.725 0.290 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.000 3.245 0.480 3.415 ;
  END
END lsc_fill_1

MACRO lsc_fill_2
  CLASS CORE SPACER ;
  FOREIGN lsc_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 0.960 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 1.150 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.430 0.725 0.530 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.245 0.960 3.415 ;
  END
END lsc_fill_2

MACRO lsc_fill_4
  CLASS CORE SPACER ;
  FOREIGN lsc_fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.920 2.870 ;
    END
  END VDDL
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
  END
END lsc_fill_4

MACRO lsc_fill_8
  CLASS CORE SPACER ;
  FOREIGN lsc_fill_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 3.840 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 4.030 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.870 0.725 1.970 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.840 0.085 ;
      RECT 0.000 3.245 3.840 3.415 ;
  END
END lsc_fill_8

MACRO lsc_inv_1
  CLASS CORE ;
  FOREIGN lsc_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.275 1.040 0.605 1.370 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.540 1.165 0.870 ;
        RECT 0.835 2.110 1.165 2.440 ;
        RECT 0.915 0.870 1.085 2.110 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.440 2.870 ;
    END
  END VDDL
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
      RECT 0.275 0.350 0.605 0.680 ;
      RECT 0.275 2.650 0.605 2.980 ;
      RECT 0.355 0.085 0.525 0.350 ;
      RECT 0.355 2.980 0.525 3.245 ;
  END
END lsc_inv_1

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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.920 2.870 ;
    END
  END VDDL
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
  END
END lsc_inv_2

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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 2.880 2.870 ;
    END
  END VDDL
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
      RECT 0.795 1.370 0.965 1.690 ;
      RECT 0.795 2.980 0.965 3.245 ;
      RECT 1.835 0.350 2.165 0.680 ;
      RECT 1.835 2.650 2.165 2.730 ;
      RECT 1.835 2.900 2.165 2.980 ;
      RECT 1.915 0.085 2.085 0.350 ;
  END
END lsc_inv_4

MACRO lsc_invl_1
  CLASS CORE ;
  FOREIGN lsc_invl_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.040 0.565 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.875 0.445 1.045 2.880 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.440 2.870 ;
    END
  END VDDL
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
      RECT 0.395 0.000 0.565 0.775 ;
      RECT 0.395 2.210 0.565 2.880 ;
    LAYER met1 ;
      RECT 0.350 2.550 0.610 2.890 ;
  END
END lsc_invl_1

MACRO lsc_invl_2
  CLASS CORE ;
  FOREIGN lsc_invl_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.040 0.565 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.875 0.445 1.045 2.880 ;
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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.920 2.870 ;
    END
  END VDDL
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
      RECT 0.395 0.000 0.565 0.775 ;
      RECT 0.395 2.210 0.565 2.880 ;
      RECT 1.355 0.000 1.525 0.775 ;
      RECT 1.355 2.210 1.525 2.880 ;
    LAYER met1 ;
      RECT 0.350 2.550 0.610 2.890 ;
      RECT 1.310 2.550 1.570 2.890 ;
  END
END lsc_invl_2

MACRO lsc_invl_4
  CLASS CORE ;
  FOREIGN lsc_invl_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.040 0.565 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.875 0.445 1.045 2.880 ;
        RECT 0.875 1.405 2.005 1.575 ;
        RECT 1.835 0.445 2.005 2.880 ;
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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 2.880 2.870 ;
    END
  END VDDL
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
      RECT 0.395 0.000 0.565 0.775 ;
      RECT 0.395 2.210 0.565 2.880 ;
      RECT 1.355 0.000 1.525 0.775 ;
      RECT 1.355 2.210 1.525 2.880 ;
      RECT 2.315 0.000 2.485 0.775 ;
      RECT 2.315 2.210 2.485 2.880 ;
    LAYER met1 ;
      RECT 0.350 2.550 0.610 2.890 ;
      RECT 1.310 2.550 1.570 2.890 ;
      RECT 2.270 2.550 2.530 2.890 ;
  END
END lsc_invl_4

MACRO lsc_nand2_1
  CLASS CORE ;
  FOREIGN lsc_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.040 0.565 1.370 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.075 1.040 1.245 1.370 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.690 0.565 2.880 ;
        RECT 0.395 1.690 1.585 1.860 ;
        RECT 1.415 0.445 1.585 2.880 ;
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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.920 2.870 ;
    END
  END VDDL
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
      RECT 0.395 0.000 0.565 0.775 ;
      RECT 0.875 2.210 1.045 3.330 ;
  END
END lsc_nand2_1

MACRO lsc_nand2l_1
  CLASS CORE ;
  FOREIGN lsc_nand2l_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.040 0.565 1.370 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.075 1.040 1.245 1.370 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.690 0.565 2.880 ;
        RECT 0.395 1.690 1.585 1.860 ;
        RECT 1.415 0.445 1.585 2.880 ;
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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.920 2.870 ;
    END
  END VDDL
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
      RECT 0.395 0.000 0.565 0.775 ;
      RECT 0.875 2.210 1.045 2.880 ;
    LAYER met1 ;
      RECT 0.830 2.550 1.090 2.890 ;
  END
END lsc_nand2l_1

MACRO lsc_nor2_1
  CLASS CORE ;
  FOREIGN lsc_nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.610 0.565 1.940 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.075 1.610 1.245 1.940 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.445 0.565 1.290 ;
        RECT 0.395 1.120 1.585 1.290 ;
        RECT 1.415 0.445 1.585 2.880 ;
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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.920 2.870 ;
    END
  END VDDL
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
      RECT 0.395 2.210 0.565 3.330 ;
      RECT 0.875 0.000 1.045 0.775 ;
  END
END lsc_nor2_1

MACRO lsc_nor2l_1
  CLASS CORE ;
  FOREIGN lsc_nor2l_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.610 0.565 1.940 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.075 1.610 1.245 1.940 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.445 0.565 1.290 ;
        RECT 0.395 1.120 1.585 1.290 ;
        RECT 1.415 0.445 1.585 2.880 ;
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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.920 2.870 ;
    END
  END VDDL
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
      RECT 0.395 2.210 0.565 2.880 ;
      RECT 0.875 0.000 1.045 0.775 ;
    LAYER met1 ;
      RECT 0.350 2.550 0.610 2.890 ;
  END
END lsc_nor2l_1

MACRO lsc_tap
  CLASS CORE WELLTAP ;
  FOREIGN lsc_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 0.960 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.245 0.960 3.415 ;
      RECT 0.395 0.000 0.565 0.775 ;
      RECT 0.395 2.575 0.565 3.330 ;
  END
END lsc_tap

MACRO lsc_tgmux2l
  CLASS CORE ;
  FOREIGN lsc_tgmux2l ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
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
  PIN SEL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.705 1.630 1.775 1.920 ;
        RECT 1.545 1.060 1.775 1.920 ;
    END
  END SEL
  PIN SELN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.735 1.040 0.905 1.370 ;
    END
  END SELN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.155 0.445 1.325 2.880 ;
    END
  END Z
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 2.400 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 2.590 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.150 0.725 1.250 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.245 2.400 3.415 ;
      RECT 0.735 1.610 0.905 1.940 ;
      RECT 1.575 1.040 1.745 1.370 ;
  END
END lsc_tgmux2l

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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.440 2.870 ;
    END
  END VDDL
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
  END
END lsc_tiehi

MACRO lsc_tielo
  CLASS CORE TIELOW ;
  FOREIGN lsc_tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.275 0.350 0.605 0.680 ;
    END
  END LO
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 1.440 2.870 ;
    END
  END VDDL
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
      RECT 0.275 2.650 0.605 2.980 ;
      RECT 0.355 2.980 0.525 3.245 ;
      RECT 0.555 1.040 0.885 1.370 ;
      RECT 0.555 1.610 0.885 1.940 ;
      RECT 0.635 1.370 0.805 1.610 ;
      RECT 0.635 1.940 0.805 2.190 ;
      RECT 0.635 2.190 1.165 2.360 ;
      RECT 0.805 1.940 0.885 2.110 ;
      RECT 0.805 2.110 0.835 2.190 ;
      RECT 0.835 0.350 1.165 0.680 ;
      RECT 0.835 2.110 1.165 2.190 ;
      RECT 0.835 2.360 1.165 2.440 ;
      RECT 0.915 0.085 1.085 0.350 ;
  END
END lsc_tielo

END LIBRARY
