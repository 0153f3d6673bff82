VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# le: latchshift logic element macro, written by latchshift.le_views from its build; do not edit

MACRO le
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 41.4 BY 41.4 ;
  SYMMETRY X Y ;
  PIN I0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 10.58 0.8 10.88 ;
    END
  END I0
  PIN I1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 3.18 0.8 3.48 ;
    END
  END I1
  PIN I2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 25.38 0.8 25.68 ;
    END
  END I2
  PIN I3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 26.86 0.8 27.16 ;
    END
  END I3
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 6.14 0.8 6.44 ;
    END
  END CLK
  PIN WL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 9.1 0.8 9.4 ;
    END
  END WL0
  PIN WL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 29.82 0.8 30.12 ;
    END
  END WL1
  PIN WL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 31.3 0.8 31.6 ;
    END
  END WL2
  PIN WL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 32.78 0.8 33.08 ;
    END
  END WL3
  PIN WL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 13.54 0.8 13.84 ;
    END
  END WL4
  PIN WL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 19.46 0.8 19.76 ;
    END
  END WL5
  PIN WL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 4.66 0.8 4.96 ;
    END
  END WL6
  PIN WL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 35.74 0.8 36.04 ;
    END
  END WL7
  PIN WL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 12.06 0.8 12.36 ;
    END
  END WL8
  PIN WL9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 37.22 0.8 37.52 ;
    END
  END WL9
  PIN WL10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 22.42 0.8 22.72 ;
    END
  END WL10
  PIN WL11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 16.5 0.8 16.8 ;
    END
  END WL11
  PIN WL12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 23.9 0.8 24.2 ;
    END
  END WL12
  PIN WL13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 34.26 0.8 34.56 ;
    END
  END WL13
  PIN WL14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 28.34 0.8 28.64 ;
    END
  END WL14
  PIN WL15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 15.02 0.8 15.32 ;
    END
  END WL15
  PIN WL16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 7.62 0.8 7.92 ;
    END
  END WL16
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 38.7 0.8 39 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 20.94 0.8 21.24 ;
    END
  END BLB
  PIN O
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 17.98 0.8 18.28 ;
    END
  END O
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 7.68 9.75 8.64 30.21 ;
        RECT 21.12 9.75 22.08 30.21 ;
        RECT 34.56 9.75 35.52 30.21 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 12.48 9.215 13.44 30.745 ;
        RECT 25.92 9.215 26.88 30.745 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 10.08 6.42 11.04 33.54 ;
        RECT 23.52 6.42 24.48 33.54 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0 0 41.4 41.4 ;
    LAYER met1 ;
      RECT 0 0 41.4 41.4 ;
    LAYER met2 ;
      RECT 0 0 41.4 41.4 ;
    LAYER met3 ;
      RECT 0 0 41.4 3.18 ;
      RECT 0 3.48 41.4 4.66 ;
      RECT 0 4.96 41.4 6.14 ;
      RECT 0 6.44 41.4 7.62 ;
      RECT 0 7.92 41.4 9.1 ;
      RECT 0 9.4 41.4 10.58 ;
      RECT 0 10.88 41.4 12.06 ;
      RECT 0 12.36 41.4 13.54 ;
      RECT 0 13.84 41.4 15.02 ;
      RECT 0 15.32 41.4 16.5 ;
      RECT 0 16.8 41.4 17.98 ;
      RECT 0 18.28 41.4 19.46 ;
      RECT 0 19.76 41.4 20.94 ;
      RECT 0 21.24 41.4 22.42 ;
      RECT 0 22.72 41.4 23.9 ;
      RECT 0 24.2 41.4 25.38 ;
      RECT 0 25.68 41.4 26.86 ;
      RECT 0 27.16 41.4 28.34 ;
      RECT 0 28.64 41.4 29.82 ;
      RECT 0 30.12 41.4 31.3 ;
      RECT 0 31.6 41.4 32.78 ;
      RECT 0 33.08 41.4 34.26 ;
      RECT 0 34.56 41.4 35.74 ;
      RECT 0 36.04 41.4 37.22 ;
      RECT 0 37.52 41.4 38.7 ;
      RECT 0 39 41.4 41.4 ;
      RECT 0.8 3.18 41.4 3.48 ;
      RECT 0.8 4.66 41.4 4.96 ;
      RECT 0.8 6.14 41.4 6.44 ;
      RECT 0.8 7.62 41.4 7.92 ;
      RECT 0.8 9.1 41.4 9.4 ;
      RECT 0.8 10.58 41.4 10.88 ;
      RECT 0.8 12.06 41.4 12.36 ;
      RECT 0.8 13.54 41.4 13.84 ;
      RECT 0.8 15.02 41.4 15.32 ;
      RECT 0.8 16.5 41.4 16.8 ;
      RECT 0.8 17.98 41.4 18.28 ;
      RECT 0.8 19.46 41.4 19.76 ;
      RECT 0.8 20.94 41.4 21.24 ;
      RECT 0.8 22.42 41.4 22.72 ;
      RECT 0.8 23.9 41.4 24.2 ;
      RECT 0.8 25.38 41.4 25.68 ;
      RECT 0.8 26.86 41.4 27.16 ;
      RECT 0.8 28.34 41.4 28.64 ;
      RECT 0.8 29.82 41.4 30.12 ;
      RECT 0.8 31.3 41.4 31.6 ;
      RECT 0.8 32.78 41.4 33.08 ;
      RECT 0.8 34.26 41.4 34.56 ;
      RECT 0.8 35.74 41.4 36.04 ;
      RECT 0.8 37.22 41.4 37.52 ;
      RECT 0.8 38.7 41.4 39 ;
    LAYER met4 ;
      RECT 0 0 41.4 6.42 ;
      RECT 0 6.42 10.08 9.75 ;
      RECT 0 9.75 7.68 30.21 ;
      RECT 0 30.21 10.08 33.54 ;
      RECT 0 33.54 41.4 41.4 ;
      RECT 8.64 9.75 10.08 30.21 ;
      RECT 11.04 6.42 23.52 9.215 ;
      RECT 11.04 9.215 12.48 30.745 ;
      RECT 11.04 30.745 23.52 33.54 ;
      RECT 13.44 9.215 23.52 9.75 ;
      RECT 13.44 9.75 21.12 30.21 ;
      RECT 13.44 30.21 23.52 30.745 ;
      RECT 22.08 9.75 23.52 30.21 ;
      RECT 24.48 6.42 41.4 9.215 ;
      RECT 24.48 9.215 25.92 30.745 ;
      RECT 24.48 30.745 41.4 33.54 ;
      RECT 26.88 9.215 41.4 9.75 ;
      RECT 26.88 9.75 34.56 30.21 ;
      RECT 26.88 30.21 41.4 30.745 ;
      RECT 35.52 9.75 41.4 30.21 ;
  END
END le

END LIBRARY
