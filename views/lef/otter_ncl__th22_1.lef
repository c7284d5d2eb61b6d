# otter_ncl__th22_1, written by otter_lint.layout.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO otter_ncl__th22_1
  CLASS CORE ;
  FOREIGN otter_ncl__th22_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE otter7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.230400 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.445 ;
        RECT 1.065 1.445 1.985 1.615 ;
        RECT 1.985 1.265 2.155 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.230400 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.785 0.775 1.275 ;
        RECT 2.445 0.785 2.615 1.275 ;
      LAYER mcon ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 2.445 1.105 2.615 1.275 ;
      LAYER met1 ;
        RECT 0.545 1.075 0.835 1.305 ;
        RECT 0.620 1.305 0.760 1.460 ;
        RECT 0.620 1.460 2.460 1.600 ;
        RECT 2.385 1.075 2.675 1.305 ;
        RECT 2.460 1.305 2.600 1.600 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 2.675 -0.085 2.845 0.595 ;
      LAYER mcon ;
        RECT 0.835 -0.085 1.005 0.085 ;
        RECT 2.675 -0.085 2.845 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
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
        RECT -0.190 1.190 3.870 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.785 1.005 2.465 ;
        RECT 2.675 1.785 2.845 2.465 ;
      LAYER mcon ;
        RECT 0.835 2.295 1.005 2.465 ;
        RECT 2.675 2.295 2.845 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.216000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.925 0.935 ;
        RECT 1.525 0.935 1.695 1.275 ;
        RECT 2.905 0.765 3.535 0.935 ;
        RECT 3.135 0.265 3.305 0.765 ;
        RECT 3.135 1.785 3.535 2.115 ;
        RECT 3.365 0.935 3.535 1.785 ;
      LAYER mcon ;
        RECT 1.755 0.765 1.925 0.935 ;
        RECT 2.905 0.765 3.075 0.935 ;
      LAYER met1 ;
        RECT 1.695 0.735 1.985 0.780 ;
        RECT 1.695 0.780 2.845 0.920 ;
        RECT 1.695 0.920 1.985 0.965 ;
        RECT 2.845 0.735 3.135 0.965 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.375 0.265 0.545 0.595 ;
      RECT 0.375 1.785 0.545 2.115 ;
      RECT 1.295 0.265 1.465 0.595 ;
      RECT 1.295 1.785 1.465 2.115 ;
      RECT 1.755 0.265 2.385 0.595 ;
      RECT 1.755 1.785 1.925 2.115 ;
      RECT 2.905 1.265 3.075 1.615 ;
    LAYER mcon ;
      RECT 0.375 0.425 0.545 0.595 ;
      RECT 0.375 1.785 0.545 1.955 ;
      RECT 1.295 0.425 1.465 0.595 ;
      RECT 1.295 1.785 1.465 1.955 ;
      RECT 1.755 1.785 1.925 1.955 ;
      RECT 2.215 0.425 2.385 0.595 ;
      RECT 2.905 1.445 3.075 1.615 ;
    LAYER met1 ;
      RECT 0.315 0.395 0.605 0.440 ;
      RECT 0.315 0.440 1.235 0.580 ;
      RECT 0.315 0.580 0.605 0.625 ;
      RECT 0.315 1.755 0.605 1.800 ;
      RECT 0.315 1.800 1.235 1.940 ;
      RECT 0.315 1.940 0.605 1.985 ;
      RECT 1.235 0.395 1.525 0.625 ;
      RECT 1.235 1.755 1.525 1.985 ;
      RECT 1.695 1.755 1.985 1.800 ;
      RECT 1.695 1.800 1.985 1.985 ;
      RECT 1.985 1.800 2.920 1.940 ;
      RECT 2.155 0.395 2.445 0.580 ;
      RECT 2.155 0.580 2.445 0.625 ;
      RECT 2.445 0.440 3.380 0.580 ;
      RECT 2.845 1.415 3.135 1.645 ;
      RECT 2.920 1.120 3.060 1.415 ;
      RECT 2.920 1.645 3.060 1.940 ;
      RECT 3.060 1.120 3.380 1.260 ;
      RECT 3.380 0.440 3.520 1.260 ;
  END
END otter_ncl__th22_1
END LIBRARY
