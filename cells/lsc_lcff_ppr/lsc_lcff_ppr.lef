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
        RECT 4.065 1.040 4.235 1.370 ;
      LAYER met1 ;
        RECT 0.335 1.090 0.625 1.320 ;
        RECT 0.480 1.135 4.150 1.275 ;
        RECT 4.005 1.090 4.295 1.320 ;
    END
  END D
  PIN CKP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.645 1.610 3.815 1.940 ;
        RECT 5.165 1.040 5.335 1.370 ;
        RECT 8.525 1.040 8.695 1.370 ;
        RECT 10.365 1.040 10.535 1.370 ;
        RECT 12.205 1.040 12.375 1.370 ;
      LAYER met1 ;
        RECT 3.600 1.615 3.860 1.935 ;
        RECT 5.120 1.045 5.380 1.365 ;
        RECT 8.480 1.045 8.740 1.365 ;
        RECT 10.320 1.045 10.580 1.365 ;
        RECT 12.160 1.045 12.420 1.365 ;
      LAYER met2 ;
        RECT 3.600 1.615 3.860 1.935 ;
        RECT 3.660 1.705 5.320 1.845 ;
        RECT 5.120 1.045 5.380 1.365 ;
        RECT 5.180 1.135 5.320 1.845 ;
        RECT 5.180 1.135 12.360 1.275 ;
        RECT 8.480 1.045 8.740 1.365 ;
        RECT 10.320 1.045 10.580 1.365 ;
        RECT 12.160 1.045 12.420 1.365 ;
    END
  END CKP
  PIN CKPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.025 1.040 2.195 1.370 ;
    END
  END CKPB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.325 0.445 9.495 2.875 ;
        RECT 11.405 0.445 11.575 2.875 ;
        RECT 13.345 1.610 13.515 1.940 ;
        RECT 13.345 1.690 15.025 1.860 ;
        RECT 14.855 0.415 15.025 2.915 ;
      LAYER met1 ;
        RECT 9.265 2.605 9.555 2.835 ;
        RECT 9.410 2.650 14.940 2.790 ;
        RECT 11.345 2.605 11.635 2.835 ;
        RECT 14.795 2.605 15.085 2.835 ;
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
      RECT 1.215 0.495 2.055 0.665 ;
      RECT 1.215 0.580 1.385 2.750 ;
      RECT 1.215 2.585 1.605 2.835 ;
      RECT 1.435 2.585 1.605 2.915 ;
      RECT 1.885 0.415 2.055 0.745 ;
      RECT 2.025 1.610 2.195 1.940 ;
      RECT 2.025 1.775 2.195 2.410 ;
      RECT 2.365 0.415 2.535 3.330 ;
      RECT 2.845 0.415 3.015 1.940 ;
      RECT 3.405 0.000 3.575 0.775 ;
      RECT 3.885 0.445 4.055 0.775 ;
      RECT 4.405 0.445 4.575 1.940 ;
      RECT 4.925 0.445 5.095 0.775 ;
      RECT 5.405 0.000 5.575 0.775 ;
      RECT 5.885 0.445 6.055 2.410 ;
      RECT 5.885 0.945 7.975 1.115 ;
      RECT 5.885 2.240 6.865 2.410 ;
      RECT 6.365 0.000 6.535 0.775 ;
      RECT 6.695 2.240 6.865 2.585 ;
      RECT 6.695 2.585 6.865 2.915 ;
      RECT 6.845 0.445 7.015 1.115 ;
      RECT 7.325 0.000 7.495 0.775 ;
      RECT 7.805 0.445 7.975 1.115 ;
      RECT 8.285 0.000 8.455 0.775 ;
      RECT 8.285 2.545 8.455 3.330 ;
      RECT 8.805 0.445 8.975 0.775 ;
      RECT 8.985 1.610 9.155 1.940 ;
      RECT 9.845 0.445 10.015 0.775 ;
      RECT 10.365 0.000 10.535 0.775 ;
      RECT 10.365 2.545 10.535 3.330 ;
      RECT 10.885 0.445 11.055 0.775 ;
      RECT 11.065 1.610 11.235 1.940 ;
      RECT 11.925 0.445 12.095 0.775 ;
      RECT 12.445 0.000 12.615 0.775 ;
      RECT 12.445 2.545 12.615 3.330 ;
      RECT 13.005 0.415 13.175 2.915 ;
      RECT 13.005 1.120 13.835 1.290 ;
      RECT 13.485 0.000 13.655 0.745 ;
      RECT 13.485 2.585 13.655 3.330 ;
      RECT 13.665 1.040 13.835 1.370 ;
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
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 1.885 0.495 2.055 0.665 ;
      RECT 2.025 2.240 2.195 2.410 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.245 2.245 3.415 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 3.245 2.725 3.415 ;
      RECT 2.845 0.495 3.015 0.665 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 3.245 3.205 3.415 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.245 3.685 3.415 ;
      RECT 3.645 1.690 3.815 1.860 ;
      RECT 3.885 0.495 4.055 0.665 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.245 4.165 3.415 ;
      RECT 4.065 1.120 4.235 1.290 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.245 4.645 3.415 ;
      RECT 4.925 0.495 5.095 0.665 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 4.955 3.245 5.125 3.415 ;
      RECT 5.165 1.120 5.335 1.290 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 3.245 5.605 3.415 ;
      RECT 5.915 -0.085 6.085 0.085 ;
      RECT 5.915 3.245 6.085 3.415 ;
      RECT 6.395 -0.085 6.565 0.085 ;
      RECT 6.395 3.245 6.565 3.415 ;
      RECT 6.695 2.240 6.865 2.410 ;
      RECT 6.875 -0.085 7.045 0.085 ;
      RECT 6.875 3.245 7.045 3.415 ;
      RECT 7.355 -0.085 7.525 0.085 ;
      RECT 7.355 3.245 7.525 3.415 ;
      RECT 7.835 -0.085 8.005 0.085 ;
      RECT 7.835 3.245 8.005 3.415 ;
      RECT 8.315 -0.085 8.485 0.085 ;
      RECT 8.315 3.245 8.485 3.415 ;
      RECT 8.525 1.120 8.695 1.290 ;
      RECT 8.795 -0.085 8.965 0.085 ;
      RECT 8.795 3.245 8.965 3.415 ;
      RECT 8.805 0.495 8.975 0.665 ;
      RECT 8.985 1.690 9.155 1.860 ;
      RECT 9.275 -0.085 9.445 0.085 ;
      RECT 9.275 3.245 9.445 3.415 ;
      RECT 9.325 2.635 9.495 2.805 ;
      RECT 9.755 -0.085 9.925 0.085 ;
      RECT 9.755 3.245 9.925 3.415 ;
      RECT 9.845 0.495 10.015 0.665 ;
      RECT 10.235 -0.085 10.405 0.085 ;
      RECT 10.235 3.245 10.405 3.415 ;
      RECT 10.365 1.120 10.535 1.290 ;
      RECT 10.715 -0.085 10.885 0.085 ;
      RECT 10.715 3.245 10.885 3.415 ;
      RECT 10.885 0.495 11.055 0.665 ;
      RECT 11.065 1.690 11.235 1.860 ;
      RECT 11.195 -0.085 11.365 0.085 ;
      RECT 11.195 3.245 11.365 3.415 ;
      RECT 11.405 2.635 11.575 2.805 ;
      RECT 11.675 -0.085 11.845 0.085 ;
      RECT 11.675 3.245 11.845 3.415 ;
      RECT 11.925 0.495 12.095 0.665 ;
      RECT 12.155 -0.085 12.325 0.085 ;
      RECT 12.155 3.245 12.325 3.415 ;
      RECT 12.205 1.120 12.375 1.290 ;
      RECT 12.635 -0.085 12.805 0.085 ;
      RECT 12.635 3.245 12.805 3.415 ;
      RECT 13.115 -0.085 13.285 0.085 ;
      RECT 13.115 3.245 13.285 3.415 ;
      RECT 13.595 -0.085 13.765 0.085 ;
      RECT 13.595 3.245 13.765 3.415 ;
      RECT 14.075 -0.085 14.245 0.085 ;
      RECT 14.075 3.245 14.245 3.415 ;
      RECT 14.555 -0.085 14.725 0.085 ;
      RECT 14.555 3.245 14.725 3.415 ;
      RECT 14.855 2.635 15.025 2.805 ;
      RECT 15.035 -0.085 15.205 0.085 ;
      RECT 15.035 3.245 15.205 3.415 ;
    LAYER met1 ;
      RECT 0.350 2.550 0.610 2.890 ;
      RECT 0.815 2.605 1.105 2.835 ;
      RECT 0.960 2.650 8.465 2.790 ;
      RECT 1.825 0.465 2.115 0.695 ;
      RECT 1.965 2.210 2.255 2.440 ;
      RECT 1.970 0.510 2.930 0.650 ;
      RECT 2.110 2.255 6.780 2.395 ;
      RECT 2.785 0.465 3.075 0.695 ;
      RECT 3.825 0.465 4.115 0.695 ;
      RECT 3.970 0.510 5.010 0.650 ;
      RECT 4.865 0.465 5.155 0.695 ;
      RECT 6.635 2.210 6.925 2.440 ;
      RECT 8.265 1.615 8.525 1.935 ;
      RECT 8.325 1.775 8.465 2.720 ;
      RECT 8.745 0.465 9.035 0.695 ;
      RECT 8.890 0.510 12.010 0.650 ;
      RECT 8.940 1.615 9.200 1.935 ;
      RECT 9.785 0.465 10.075 0.695 ;
      RECT 10.825 0.465 11.115 0.695 ;
      RECT 11.020 1.615 11.280 1.935 ;
      RECT 11.865 0.465 12.155 0.695 ;
    LAYER via ;
      RECT 0.405 2.645 0.555 2.795 ;
      RECT 3.655 1.700 3.805 1.850 ;
      RECT 5.175 1.130 5.325 1.280 ;
      RECT 8.320 1.700 8.470 1.850 ;
      RECT 8.535 1.130 8.685 1.280 ;
      RECT 8.995 1.700 9.145 1.850 ;
      RECT 10.375 1.130 10.525 1.280 ;
      RECT 11.075 1.700 11.225 1.850 ;
      RECT 12.215 1.130 12.365 1.280 ;
    LAYER met2 ;
      RECT 8.265 1.615 8.525 1.935 ;
      RECT 8.325 1.705 11.220 1.845 ;
      RECT 8.940 1.615 9.200 1.935 ;
      RECT 11.020 1.615 11.280 1.935 ;
  END
END lsc_lcff_ppr

END LIBRARY
