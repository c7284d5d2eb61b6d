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
    ANTENNAGATEAREA 0.230400 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.265 1.235 1.595 ;
        RECT 1.065 3.165 1.235 3.655 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.230400 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.785 1.695 1.115 ;
        RECT 1.525 3.645 1.695 3.995 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.230400 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.265 2.155 1.595 ;
        RECT 1.985 3.165 2.155 3.655 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.226800 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.265 3.075 1.595 ;
        RECT 2.905 3.165 3.075 3.655 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 4.165 0.545 4.845 ;
        RECT 1.755 -0.085 1.925 0.595 ;
        RECT 3.135 -0.085 3.305 0.595 ;
        RECT 3.135 4.165 3.305 4.845 ;
      LAYER mcon ;
        RECT 0.375 4.675 0.545 4.845 ;
        RECT 1.755 -0.085 1.925 0.085 ;
        RECT 3.135 -0.085 3.305 0.085 ;
        RECT 3.135 4.675 3.305 4.845 ;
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
        RECT 1.755 2.295 1.925 2.975 ;
        RECT 3.135 2.295 3.305 2.975 ;
      LAYER mcon ;
        RECT 1.755 2.295 1.925 2.465 ;
        RECT 3.135 2.295 3.305 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 4.140 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.216000 ;
    PORT
      LAYER li1 ;
        RECT 0.375 3.825 0.605 3.995 ;
        RECT 0.605 0.785 0.775 1.115 ;
        RECT 0.605 3.645 0.775 3.995 ;
        RECT 3.595 2.645 3.765 3.145 ;
        RECT 3.595 3.145 3.995 3.315 ;
        RECT 3.595 4.165 3.995 4.495 ;
        RECT 3.825 3.315 3.995 4.165 ;
      LAYER mcon ;
        RECT 0.375 3.825 0.545 3.995 ;
        RECT 3.595 4.165 3.765 4.335 ;
      LAYER met1 ;
        RECT 0.315 3.795 0.605 4.025 ;
        RECT 0.390 4.025 0.530 4.180 ;
        RECT 0.390 4.180 3.535 4.320 ;
        RECT 3.535 4.135 3.825 4.365 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.375 0.265 0.545 0.595 ;
      RECT 0.375 1.785 0.545 2.975 ;
      RECT 0.835 0.265 1.005 0.595 ;
      RECT 0.835 1.785 1.005 2.975 ;
      RECT 1.295 0.265 1.465 0.595 ;
      RECT 1.295 1.785 1.525 2.115 ;
      RECT 1.295 2.645 1.465 2.975 ;
      RECT 1.295 4.165 1.985 4.495 ;
      RECT 1.525 1.445 1.695 2.115 ;
      RECT 1.985 3.825 3.365 3.995 ;
      RECT 1.985 3.995 2.155 4.495 ;
      RECT 2.215 0.265 2.385 0.765 ;
      RECT 2.215 0.765 2.615 0.935 ;
      RECT 2.215 2.645 2.385 2.975 ;
      RECT 2.445 0.935 2.615 1.275 ;
      RECT 2.445 3.485 2.615 3.825 ;
      RECT 2.675 1.785 2.845 2.975 ;
      RECT 3.135 1.785 3.305 2.115 ;
      RECT 3.365 3.645 3.535 3.995 ;
    LAYER mcon ;
      RECT 0.375 0.425 0.545 0.595 ;
      RECT 0.375 1.785 0.545 1.955 ;
      RECT 0.835 0.425 1.005 0.595 ;
      RECT 0.835 1.785 1.005 1.955 ;
      RECT 0.835 2.805 1.005 2.975 ;
      RECT 1.295 0.425 1.465 0.595 ;
      RECT 1.295 2.805 1.465 2.975 ;
      RECT 1.525 1.445 1.695 1.615 ;
      RECT 2.215 0.425 2.385 0.595 ;
      RECT 2.215 2.805 2.385 2.975 ;
      RECT 2.445 1.105 2.615 1.275 ;
      RECT 2.445 3.485 2.615 3.655 ;
      RECT 2.675 1.785 2.845 1.955 ;
      RECT 2.675 2.805 2.845 2.975 ;
      RECT 3.135 1.785 3.305 1.955 ;
    LAYER met1 ;
      RECT 0.315 0.395 0.605 0.625 ;
      RECT 0.315 1.755 0.605 1.985 ;
      RECT 0.390 0.625 0.530 1.120 ;
      RECT 0.390 1.120 2.385 1.260 ;
      RECT 0.390 1.460 1.465 1.600 ;
      RECT 0.390 1.600 0.530 1.755 ;
      RECT 0.775 0.395 1.065 0.625 ;
      RECT 0.775 1.755 1.065 1.800 ;
      RECT 0.775 1.800 1.065 1.985 ;
      RECT 0.775 2.775 1.065 3.005 ;
      RECT 0.850 0.625 0.990 0.920 ;
      RECT 0.850 3.005 0.990 3.300 ;
      RECT 0.990 0.780 3.060 0.920 ;
      RECT 0.990 3.160 2.460 3.300 ;
      RECT 1.065 1.800 2.230 1.940 ;
      RECT 1.235 0.395 1.525 0.440 ;
      RECT 1.235 0.440 2.155 0.580 ;
      RECT 1.235 0.580 1.525 0.625 ;
      RECT 1.235 2.775 1.525 2.820 ;
      RECT 1.235 2.820 2.615 2.960 ;
      RECT 1.235 2.960 1.525 3.005 ;
      RECT 1.465 1.415 1.755 1.645 ;
      RECT 2.155 0.395 2.445 0.625 ;
      RECT 2.155 2.775 2.445 2.820 ;
      RECT 2.155 2.960 2.445 3.005 ;
      RECT 2.230 1.460 2.370 1.940 ;
      RECT 2.370 1.460 2.920 1.600 ;
      RECT 2.385 1.075 2.675 1.305 ;
      RECT 2.385 3.455 2.675 3.685 ;
      RECT 2.460 3.160 2.600 3.455 ;
      RECT 2.615 1.755 2.905 1.800 ;
      RECT 2.615 1.800 3.075 1.940 ;
      RECT 2.615 1.940 2.905 1.985 ;
      RECT 2.615 2.775 2.905 3.005 ;
      RECT 2.920 0.920 3.060 1.600 ;
      RECT 3.075 1.755 3.365 1.985 ;
  END
END otter_ncl__th34w2_1
END LIBRARY
