# otter_ncl__th34w2_1, written by otter_lint.layout.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO otter_ncl__th34w2_1
  CLASS CORE ;
  FOREIGN otter_ncl__th34w2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 4.760 ;
  SYMMETRY X Y ;
  SITE otter7t2 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.265 2.155 1.595 ;
        RECT 1.985 3.645 2.155 3.995 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.105 3.075 1.595 ;
        RECT 2.905 3.645 3.075 3.975 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.785 0.775 1.275 ;
        RECT 0.605 3.165 0.775 3.495 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.595 ;
        RECT 1.065 3.645 1.235 3.975 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 1.295 4.165 1.465 4.845 ;
        RECT 3.135 -0.085 3.305 0.595 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
        RECT 0.000 4.520 4.140 5.000 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    ANTENNAMODEL OXIDE1 ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    ANTENNAMODEL OXIDE1 ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.190 4.330 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.785 1.005 2.465 ;
        RECT 3.135 1.785 3.305 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 4.140 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.785 1.695 1.275 ;
        RECT 1.525 3.165 1.695 3.495 ;
        RECT 3.365 1.445 3.995 1.615 ;
        RECT 3.595 0.265 3.995 0.595 ;
        RECT 3.595 1.615 3.765 2.115 ;
        RECT 3.825 0.595 3.995 1.445 ;
      LAYER met1 ;
        RECT 1.465 1.075 1.755 1.305 ;
        RECT 1.540 1.305 1.680 1.460 ;
        RECT 1.540 1.460 3.305 1.600 ;
        RECT 3.305 1.415 3.595 1.645 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.375 0.265 0.545 0.595 ;
      RECT 0.375 1.785 0.545 2.115 ;
      RECT 0.375 2.645 1.005 2.975 ;
      RECT 0.375 4.165 1.005 4.495 ;
      RECT 1.295 0.265 1.465 0.595 ;
      RECT 1.295 1.785 1.465 2.115 ;
      RECT 1.295 2.645 1.755 2.975 ;
      RECT 1.755 0.265 1.925 0.595 ;
      RECT 1.755 1.785 1.925 2.975 ;
      RECT 2.215 0.265 2.385 0.935 ;
      RECT 2.215 1.785 2.385 2.115 ;
      RECT 2.215 2.645 2.675 2.975 ;
      RECT 2.215 4.165 2.615 4.495 ;
      RECT 2.445 2.975 2.615 4.165 ;
      RECT 2.675 0.265 2.845 0.935 ;
      RECT 2.675 1.785 2.845 2.975 ;
      RECT 2.845 0.765 3.365 0.935 ;
      RECT 3.135 2.645 3.305 2.975 ;
      RECT 3.135 4.165 3.365 4.495 ;
      RECT 3.365 0.765 3.535 1.115 ;
      RECT 3.365 3.825 3.535 4.495 ;
    LAYER met1 ;
      RECT 0.315 0.395 0.605 0.440 ;
      RECT 0.315 0.440 1.235 0.580 ;
      RECT 0.315 0.580 0.605 0.625 ;
      RECT 0.315 1.755 0.605 1.800 ;
      RECT 0.315 1.800 2.155 1.940 ;
      RECT 0.315 1.940 0.605 1.985 ;
      RECT 0.775 2.775 1.065 2.960 ;
      RECT 0.775 2.960 1.065 3.005 ;
      RECT 0.775 4.135 1.065 4.180 ;
      RECT 0.775 4.180 1.065 4.365 ;
      RECT 1.065 2.820 2.230 2.960 ;
      RECT 1.065 4.180 3.380 4.320 ;
      RECT 1.235 0.395 1.525 0.625 ;
      RECT 1.235 1.755 1.525 1.800 ;
      RECT 1.235 1.940 1.525 1.985 ;
      RECT 1.310 0.625 1.450 0.780 ;
      RECT 1.310 0.780 2.155 0.920 ;
      RECT 1.695 0.395 1.985 0.440 ;
      RECT 1.695 0.440 2.615 0.580 ;
      RECT 1.695 0.580 1.985 0.625 ;
      RECT 2.155 0.735 2.445 0.965 ;
      RECT 2.155 1.755 2.445 1.985 ;
      RECT 2.230 2.820 2.370 3.160 ;
      RECT 2.230 3.160 3.150 3.300 ;
      RECT 2.615 0.395 2.905 0.625 ;
      RECT 2.615 1.755 2.905 1.800 ;
      RECT 2.615 1.800 2.905 1.985 ;
      RECT 2.905 1.800 3.840 1.940 ;
      RECT 3.075 2.775 3.365 3.005 ;
      RECT 3.150 3.005 3.290 3.300 ;
      RECT 3.305 0.735 3.595 0.920 ;
      RECT 3.305 0.920 3.595 0.965 ;
      RECT 3.305 3.795 3.595 4.025 ;
      RECT 3.380 4.025 3.520 4.320 ;
      RECT 3.595 0.780 3.980 0.920 ;
      RECT 3.840 0.920 3.980 1.940 ;
  END
END otter_ncl__th34w2_1
END LIBRARY
