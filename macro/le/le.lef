VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# le: latchshift logic element macro, written by latchshift.le_views from its build; do not edit

MACRO le
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 40.32 BY 46.62 ;
  SYMMETRY X Y ;
  PIN I0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 20.94 40.32 21.24 ;
    END
  END I0
  PIN I1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 19.46 40.32 19.76 ;
    END
  END I1
  PIN I2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 40.18 40.32 40.48 ;
    END
  END I2
  PIN I3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 34.26 40.32 34.56 ;
    END
  END I3
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 22.42 40.32 22.72 ;
    END
  END CLK
  PIN WL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 38.7 40.32 39 ;
    END
  END WL0
  PIN WL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 15.02 40.32 15.32 ;
    END
  END WL1
  PIN WL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 6.14 40.32 6.44 ;
    END
  END WL2
  PIN WL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 29.82 40.32 30.12 ;
    END
  END WL3
  PIN WL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 23.9 40.32 24.2 ;
    END
  END WL4
  PIN WL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 9.1 40.32 9.4 ;
    END
  END WL5
  PIN WL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 37.22 40.32 37.52 ;
    END
  END WL6
  PIN WL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 31.3 40.32 31.6 ;
    END
  END WL7
  PIN WL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 16.5 40.32 16.8 ;
    END
  END WL8
  PIN WL9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 25.38 40.32 25.68 ;
    END
  END WL9
  PIN WL10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 26.86 40.32 27.16 ;
    END
  END WL10
  PIN WL11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 35.74 40.32 36.04 ;
    END
  END WL11
  PIN WL12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 12.06 40.32 12.36 ;
    END
  END WL12
  PIN WL13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 13.54 40.32 13.84 ;
    END
  END WL13
  PIN WL14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 28.34 40.32 28.64 ;
    END
  END WL14
  PIN WL15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 10.58 40.32 10.88 ;
    END
  END WL15
  PIN WL16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 7.62 40.32 7.92 ;
    END
  END WL16
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 4.66 40.32 4.96 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 32.78 40.32 33.08 ;
    END
  END BLB
  PIN O
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 39.52 17.98 40.32 18.28 ;
    END
  END O
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 7.68 9.75 8.64 36.87 ;
        RECT 21.12 9.75 22.08 36.87 ;
        RECT 34.56 9.75 35.52 36.87 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 12.48 9.215 13.44 24.085 ;
        RECT 25.92 9.215 26.88 24.085 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 10.08 6.42 11.04 40.2 ;
        RECT 23.52 6.42 24.48 40.2 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0 0 40.32 46.62 ;
    LAYER met1 ;
      RECT 0 0 40.32 46.62 ;
    LAYER met2 ;
      RECT 0 0 40.32 46.62 ;
    LAYER met3 ;
      RECT 0 0 40.32 4.66 ;
      RECT 0 4.66 39.52 4.96 ;
      RECT 0 4.96 40.32 6.14 ;
      RECT 0 6.14 39.52 6.44 ;
      RECT 0 6.44 40.32 7.62 ;
      RECT 0 7.62 39.52 7.92 ;
      RECT 0 7.92 40.32 9.1 ;
      RECT 0 9.1 39.52 9.4 ;
      RECT 0 9.4 40.32 10.58 ;
      RECT 0 10.58 39.52 10.88 ;
      RECT 0 10.88 40.32 12.06 ;
      RECT 0 12.06 39.52 12.36 ;
      RECT 0 12.36 40.32 13.54 ;
      RECT 0 13.54 39.52 13.84 ;
      RECT 0 13.84 40.32 15.02 ;
      RECT 0 15.02 39.52 15.32 ;
      RECT 0 15.32 40.32 16.5 ;
      RECT 0 16.5 39.52 16.8 ;
      RECT 0 16.8 40.32 17.98 ;
      RECT 0 17.98 39.52 18.28 ;
      RECT 0 18.28 40.32 19.46 ;
      RECT 0 19.46 39.52 19.76 ;
      RECT 0 19.76 40.32 20.94 ;
      RECT 0 20.94 39.52 21.24 ;
      RECT 0 21.24 40.32 22.42 ;
      RECT 0 22.42 39.52 22.72 ;
      RECT 0 22.72 40.32 23.9 ;
      RECT 0 23.9 39.52 24.2 ;
      RECT 0 24.2 40.32 25.38 ;
      RECT 0 25.38 39.52 25.68 ;
      RECT 0 25.68 40.32 26.86 ;
      RECT 0 26.86 39.52 27.16 ;
      RECT 0 27.16 40.32 28.34 ;
      RECT 0 28.34 39.52 28.64 ;
      RECT 0 28.64 40.32 29.82 ;
      RECT 0 29.82 39.52 30.12 ;
      RECT 0 30.12 40.32 31.3 ;
      RECT 0 31.3 39.52 31.6 ;
      RECT 0 31.6 40.32 32.78 ;
      RECT 0 32.78 39.52 33.08 ;
      RECT 0 33.08 40.32 34.26 ;
      RECT 0 34.26 39.52 34.56 ;
      RECT 0 34.56 40.32 35.74 ;
      RECT 0 35.74 39.52 36.04 ;
      RECT 0 36.04 40.32 37.22 ;
      RECT 0 37.22 39.52 37.52 ;
      RECT 0 37.52 40.32 38.7 ;
      RECT 0 38.7 39.52 39 ;
      RECT 0 39 40.32 40.18 ;
      RECT 0 40.18 39.52 40.48 ;
      RECT 0 40.48 40.32 46.62 ;
    LAYER met4 ;
      RECT 0 0 40.32 6.42 ;
      RECT 0 6.42 10.08 9.75 ;
      RECT 0 9.75 7.68 36.87 ;
      RECT 0 36.87 10.08 40.2 ;
      RECT 0 40.2 40.32 46.62 ;
      RECT 8.64 9.75 10.08 36.87 ;
      RECT 11.04 6.42 23.52 9.215 ;
      RECT 11.04 9.215 12.48 24.085 ;
      RECT 11.04 24.085 21.12 36.87 ;
      RECT 11.04 36.87 23.52 40.2 ;
      RECT 13.44 9.215 23.52 9.75 ;
      RECT 13.44 9.75 21.12 24.085 ;
      RECT 22.08 9.75 23.52 36.87 ;
      RECT 24.48 6.42 40.32 9.215 ;
      RECT 24.48 9.215 25.92 24.085 ;
      RECT 24.48 24.085 34.56 36.87 ;
      RECT 24.48 36.87 40.32 40.2 ;
      RECT 26.88 9.215 40.32 9.75 ;
      RECT 26.88 9.75 34.56 24.085 ;
      RECT 35.52 9.75 40.32 36.87 ;
  END
END le

END LIBRARY
