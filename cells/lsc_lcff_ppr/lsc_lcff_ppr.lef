# lsc_lcff_ppr: written by latchshift.lef from tech/template.toml and the cell layouts; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsc_lcff_ppr
  CLASS CORE ;
  FOREIGN lsc_lcff_ppr ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lsc_core3v33 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.040 0.565 1.370 ;
        RECT 3.765 1.040 3.935 1.370 ;
      LAYER met1 ;
        RECT 0.335 1.090 0.625 1.320 ;
        RECT 0.480 1.135 3.850 1.275 ;
        RECT 3.705 1.090 3.995 1.320 ;
    END
  END D
  PIN CKP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.345 1.610 3.515 1.940 ;
        RECT 4.865 1.040 5.035 1.370 ;
        RECT 8.225 1.040 8.395 1.370 ;
        RECT 10.065 1.040 10.235 1.370 ;
        RECT 11.905 1.040 12.075 1.370 ;
      LAYER met1 ;
        RECT 3.300 1.615 3.560 1.935 ;
        RECT 4.820 1.045 5.080 1.365 ;
        RECT 8.180 1.045 8.440 1.365 ;
        RECT 10.020 1.045 10.280 1.365 ;
        RECT 11.860 1.045 12.120 1.365 ;
      LAYER met2 ;
        RECT 3.300 1.615 3.560 1.935 ;
        RECT 3.360 1.705 5.020 1.845 ;
        RECT 4.820 1.045 5.080 1.365 ;
        RECT 4.880 1.135 5.020 1.845 ;
        RECT 4.880 1.135 12.060 1.275 ;
        RECT 8.180 1.045 8.440 1.365 ;
        RECT 10.020 1.045 10.280 1.365 ;
        RECT 11.860 1.045 12.120 1.365 ;
    END
  END CKP
  PIN CKPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.725 1.040 1.895 1.370 ;
    END
  END CKPB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.025 0.445 9.195 2.875 ;
        RECT 11.105 0.445 11.275 2.875 ;
        RECT 13.045 1.610 13.215 1.940 ;
        RECT 13.045 1.690 14.725 1.860 ;
        RECT 14.555 0.415 14.725 2.915 ;
      LAYER met1 ;
        RECT 8.965 2.605 9.255 2.835 ;
        RECT 9.110 2.650 14.640 2.790 ;
        RECT 11.045 2.605 11.335 2.835 ;
        RECT 14.495 2.605 14.785 2.835 ;
    END
  END Q
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 15.360 3.570 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.570 15.360 2.870 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 15.360 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 15.550 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 7.630 0.725 7.730 0.825 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 15.360 0.085 ;
      RECT 0.000 3.245 15.360 3.415 ;
      RECT 0.395 0.000 0.565 0.745 ;
      RECT 0.395 2.585 0.565 2.915 ;
      RECT 0.875 0.415 1.045 2.915 ;
      RECT 1.215 0.495 1.755 0.665 ;
      RECT 1.215 0.580 1.385 2.750 ;
      RECT 1.215 2.585 1.605 2.835 ;
      RECT 1.435 2.585 1.605 2.915 ;
      RECT 1.585 0.415 1.755 0.745 ;
      RECT 1.725 1.610 1.895 1.940 ;
      RECT 1.725 1.775 1.895 2.410 ;
      RECT 2.065 0.415 2.235 3.330 ;
      RECT 2.545 0.415 2.715 1.940 ;
      RECT 3.105 0.000 3.275 0.775 ;
      RECT 3.585 0.445 3.755 0.775 ;
      RECT 4.105 0.445 4.275 1.940 ;
      RECT 4.625 0.445 4.795 0.775 ;
      RECT 5.105 0.000 5.275 0.775 ;
      RECT 5.585 0.445 5.755 2.410 ;
      RECT 5.585 0.945 7.675 1.115 ;
      RECT 5.585 2.240 6.565 2.410 ;
      RECT 6.065 0.000 6.235 0.775 ;
      RECT 6.395 2.240 6.565 2.585 ;
      RECT 6.395 2.585 6.565 2.915 ;
      RECT 6.545 0.445 6.715 1.115 ;
      RECT 7.025 0.000 7.195 0.775 ;
      RECT 7.505 0.445 7.675 1.115 ;
      RECT 7.985 0.000 8.155 0.775 ;
      RECT 7.985 2.545 8.155 3.330 ;
      RECT 8.505 0.445 8.675 0.775 ;
      RECT 8.685 1.610 8.855 1.940 ;
      RECT 9.545 0.445 9.715 0.775 ;
      RECT 10.065 0.000 10.235 0.775 ;
      RECT 10.065 2.545 10.235 3.330 ;
      RECT 10.585 0.445 10.755 0.775 ;
      RECT 10.765 1.610 10.935 1.940 ;
      RECT 11.625 0.445 11.795 0.775 ;
      RECT 12.145 0.000 12.315 0.775 ;
      RECT 12.145 2.545 12.315 3.330 ;
      RECT 12.705 0.415 12.875 2.915 ;
      RECT 12.705 1.120 13.535 1.290 ;
      RECT 13.185 0.000 13.355 0.745 ;
      RECT 13.185 2.585 13.355 3.330 ;
      RECT 13.365 1.040 13.535 1.370 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.395 1.120 0.565 1.290 ;
      RECT 0.395 2.635 0.565 2.805 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 0.875 2.635 1.045 2.805 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.585 0.495 1.755 0.665 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 1.725 2.240 1.895 2.410 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.245 2.245 3.415 ;
      RECT 2.545 0.495 2.715 0.665 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.245 2.725 3.415 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.245 3.205 3.415 ;
      RECT 3.345 1.690 3.515 1.860 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.245 3.685 3.415 ;
      RECT 3.585 0.495 3.755 0.665 ;
      RECT 3.765 1.120 3.935 1.290 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.245 4.165 3.415 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.245 4.645 3.415 ;
      RECT 4.625 0.495 4.795 0.665 ;
      RECT 4.865 1.120 5.035 1.290 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 4.955 3.245 5.125 3.415 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 3.245 5.605 3.415 ;
      RECT 5.915 -0.085 6.085 0.085 ;
      RECT 5.915 3.245 6.085 3.415 ;
      RECT 6.395 -0.085 6.565 0.085 ;
      RECT 6.395 2.240 6.565 2.410 ;
      RECT 6.395 3.245 6.565 3.415 ;
      RECT 6.875 -0.085 7.045 0.085 ;
      RECT 6.875 3.245 7.045 3.415 ;
      RECT 7.355 -0.085 7.525 0.085 ;
      RECT 7.355 3.245 7.525 3.415 ;
      RECT 7.835 -0.085 8.005 0.085 ;
      RECT 7.835 3.245 8.005 3.415 ;
      RECT 8.225 1.120 8.395 1.290 ;
      RECT 8.315 -0.085 8.485 0.085 ;
      RECT 8.315 3.245 8.485 3.415 ;
      RECT 8.505 0.495 8.675 0.665 ;
      RECT 8.685 1.690 8.855 1.860 ;
      RECT 8.795 -0.085 8.965 0.085 ;
      RECT 8.795 3.245 8.965 3.415 ;
      RECT 9.025 2.635 9.195 2.805 ;
      RECT 9.275 -0.085 9.445 0.085 ;
      RECT 9.275 3.245 9.445 3.415 ;
      RECT 9.545 0.495 9.715 0.665 ;
      RECT 9.755 -0.085 9.925 0.085 ;
      RECT 9.755 3.245 9.925 3.415 ;
      RECT 10.065 1.120 10.235 1.290 ;
      RECT 10.235 -0.085 10.405 0.085 ;
      RECT 10.235 3.245 10.405 3.415 ;
      RECT 10.585 0.495 10.755 0.665 ;
      RECT 10.715 -0.085 10.885 0.085 ;
      RECT 10.715 3.245 10.885 3.415 ;
      RECT 10.765 1.690 10.935 1.860 ;
      RECT 11.105 2.635 11.275 2.805 ;
      RECT 11.195 -0.085 11.365 0.085 ;
      RECT 11.195 3.245 11.365 3.415 ;
      RECT 11.625 0.495 11.795 0.665 ;
      RECT 11.675 -0.085 11.845 0.085 ;
      RECT 11.675 3.245 11.845 3.415 ;
      RECT 11.905 1.120 12.075 1.290 ;
      RECT 12.155 -0.085 12.325 0.085 ;
      RECT 12.155 3.245 12.325 3.415 ;
      RECT 12.635 -0.085 12.805 0.085 ;
      RECT 12.635 3.245 12.805 3.415 ;
      RECT 13.115 -0.085 13.285 0.085 ;
      RECT 13.115 3.245 13.285 3.415 ;
      RECT 13.595 -0.085 13.765 0.085 ;
      RECT 13.595 3.245 13.765 3.415 ;
      RECT 14.075 -0.085 14.245 0.085 ;
      RECT 14.075 3.245 14.245 3.415 ;
      RECT 14.555 -0.085 14.725 0.085 ;
      RECT 14.555 2.635 14.725 2.805 ;
      RECT 14.555 3.245 14.725 3.415 ;
      RECT 15.035 -0.085 15.205 0.085 ;
      RECT 15.035 3.245 15.205 3.415 ;
    LAYER met1 ;
      RECT 0.350 2.550 0.610 2.890 ;
      RECT 0.815 2.605 1.105 2.835 ;
      RECT 0.960 2.650 8.165 2.790 ;
      RECT 1.525 0.465 1.815 0.695 ;
      RECT 1.665 2.210 1.955 2.440 ;
      RECT 1.670 0.510 2.630 0.650 ;
      RECT 1.810 2.255 6.480 2.395 ;
      RECT 2.485 0.465 2.775 0.695 ;
      RECT 3.525 0.465 3.815 0.695 ;
      RECT 3.670 0.510 4.710 0.650 ;
      RECT 4.565 0.465 4.855 0.695 ;
      RECT 6.335 2.210 6.625 2.440 ;
      RECT 7.965 1.615 8.225 1.935 ;
      RECT 8.025 1.775 8.165 2.720 ;
      RECT 8.445 0.465 8.735 0.695 ;
      RECT 8.590 0.510 11.710 0.650 ;
      RECT 8.640 1.615 8.900 1.935 ;
      RECT 9.485 0.465 9.775 0.695 ;
      RECT 10.525 0.465 10.815 0.695 ;
      RECT 10.720 1.615 10.980 1.935 ;
      RECT 11.565 0.465 11.855 0.695 ;
    LAYER via ;
      RECT 0.405 2.645 0.555 2.795 ;
      RECT 3.355 1.700 3.505 1.850 ;
      RECT 4.875 1.130 5.025 1.280 ;
      RECT 8.020 1.700 8.170 1.850 ;
      RECT 8.235 1.130 8.385 1.280 ;
      RECT 8.695 1.700 8.845 1.850 ;
      RECT 10.075 1.130 10.225 1.280 ;
      RECT 10.775 1.700 10.925 1.850 ;
      RECT 11.915 1.130 12.065 1.280 ;
    LAYER met2 ;
      RECT 7.965 1.615 8.225 1.935 ;
      RECT 8.025 1.705 10.920 1.845 ;
      RECT 8.640 1.615 8.900 1.935 ;
      RECT 10.720 1.615 10.980 1.935 ;
  END
END lsc_lcff_ppr

END LIBRARY
