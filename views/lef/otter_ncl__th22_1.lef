# otter_ncl__th22_1, written by otter_lint.layout.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO otter_ncl__th22_1
  CLASS CORE ;
  FOREIGN otter_ncl__th22_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.380 ;
  SYMMETRY X Y ;
  SITE otter7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.216000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.695 1.275 ;
        RECT 1.695 1.105 1.985 1.275 ;
        RECT 1.985 1.105 2.155 1.445 ;
        RECT 1.985 1.445 2.905 1.615 ;
        RECT 2.905 1.265 3.075 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.216000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.785 0.775 1.105 ;
        RECT 0.605 1.105 1.065 1.275 ;
        RECT 1.065 1.105 1.235 1.595 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 3.135 -0.085 3.305 0.595 ;
      LAYER mcon ;
        RECT 0.835 -0.085 1.005 0.085 ;
        RECT 3.135 -0.085 3.305 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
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
        RECT -0.190 1.190 4.330 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.785 1.005 2.465 ;
        RECT 3.135 1.785 3.305 2.465 ;
      LAYER mcon ;
        RECT 0.835 2.295 1.005 2.465 ;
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
        RECT 2.445 0.785 2.615 1.275 ;
        RECT 3.595 0.265 3.995 0.595 ;
        RECT 3.595 1.445 3.995 1.615 ;
        RECT 3.595 1.615 3.765 2.115 ;
        RECT 3.825 0.595 3.995 1.445 ;
      LAYER mcon ;
        RECT 2.445 1.105 2.615 1.275 ;
        RECT 3.595 0.425 3.765 0.595 ;
      LAYER met1 ;
        RECT 2.385 1.075 2.675 1.305 ;
        RECT 2.675 0.935 2.830 1.260 ;
        RECT 2.690 0.780 2.830 0.935 ;
        RECT 2.830 0.780 3.610 0.920 ;
        RECT 3.535 0.395 3.825 0.625 ;
        RECT 3.610 0.625 3.750 0.920 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.375 0.265 0.545 0.595 ;
      RECT 0.375 1.785 0.545 2.115 ;
      RECT 1.525 1.445 1.695 2.115 ;
      RECT 1.695 1.785 1.925 2.115 ;
      RECT 1.755 0.265 1.985 0.595 ;
      RECT 1.985 0.265 2.155 0.935 ;
      RECT 2.215 1.785 2.845 2.115 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 3.365 0.785 3.535 1.275 ;
    LAYER mcon ;
      RECT 0.375 0.425 0.545 0.595 ;
      RECT 0.375 1.785 0.545 1.955 ;
      RECT 1.525 1.445 1.695 1.615 ;
      RECT 1.985 0.765 2.155 0.935 ;
      RECT 2.215 1.785 2.385 1.955 ;
      RECT 2.675 0.425 2.845 0.595 ;
      RECT 3.365 1.105 3.535 1.275 ;
    LAYER met1 ;
      RECT 0.315 0.395 0.605 0.440 ;
      RECT 0.315 0.440 2.615 0.580 ;
      RECT 0.315 0.580 0.605 0.625 ;
      RECT 0.315 1.755 0.605 1.800 ;
      RECT 0.315 1.800 2.155 1.940 ;
      RECT 0.315 1.940 0.605 1.985 ;
      RECT 1.465 1.415 1.755 1.600 ;
      RECT 1.465 1.600 1.755 1.645 ;
      RECT 1.755 1.275 1.770 1.600 ;
      RECT 1.770 1.120 2.000 1.260 ;
      RECT 1.770 1.260 1.910 1.600 ;
      RECT 1.910 1.460 2.690 1.600 ;
      RECT 1.925 0.735 2.215 0.965 ;
      RECT 2.000 0.965 2.140 1.260 ;
      RECT 2.155 1.755 2.445 1.985 ;
      RECT 2.615 0.395 2.905 0.625 ;
      RECT 2.690 1.460 2.830 1.800 ;
      RECT 2.690 1.800 3.380 1.940 ;
      RECT 3.305 1.075 3.595 1.305 ;
      RECT 3.380 1.305 3.520 1.940 ;
  END
END otter_ncl__th22_1
END LIBRARY
