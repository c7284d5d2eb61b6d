# otter_ncl__th23_1, written by otter_lint.layout.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO otter_ncl__th23_1
  CLASS CORE ;
  FOREIGN otter_ncl__th23_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.380 ;
  SYMMETRY X Y ;
  SITE otter7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.324000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 3.825 0.935 ;
        RECT 1.985 0.935 2.155 1.275 ;
        RECT 2.905 0.935 3.075 1.115 ;
        RECT 3.825 0.765 3.995 1.445 ;
        RECT 3.825 1.445 5.205 1.615 ;
        RECT 5.205 1.265 5.375 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.324000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 1.115 ;
        RECT 1.235 0.765 1.695 0.935 ;
        RECT 3.365 1.105 3.535 1.595 ;
        RECT 5.665 0.765 5.835 1.115 ;
      LAYER mcon ;
        RECT 1.525 0.765 1.695 0.935 ;
        RECT 3.365 1.105 3.535 1.275 ;
        RECT 5.665 0.765 5.835 0.935 ;
      LAYER met1 ;
        RECT 1.465 0.735 1.755 0.780 ;
        RECT 1.465 0.780 5.450 0.920 ;
        RECT 1.465 0.920 1.755 0.965 ;
        RECT 3.305 1.075 3.595 1.305 ;
        RECT 3.380 0.920 3.520 1.075 ;
        RECT 5.450 0.440 5.820 0.735 ;
        RECT 5.450 0.735 5.590 0.920 ;
        RECT 5.590 0.735 5.895 0.965 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.324000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.445 ;
        RECT 0.605 1.445 2.445 1.615 ;
        RECT 1.525 1.265 1.695 1.445 ;
        RECT 2.445 1.265 2.615 1.615 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 -0.085 0.545 0.595 ;
        RECT 2.215 -0.085 2.385 0.595 ;
        RECT 3.135 -0.085 3.305 0.595 ;
        RECT 5.895 -0.085 6.065 0.595 ;
      LAYER mcon ;
        RECT 0.375 -0.085 0.545 0.085 ;
        RECT 2.215 -0.085 2.385 0.085 ;
        RECT 3.135 -0.085 3.305 0.085 ;
        RECT 5.895 -0.085 6.065 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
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
        RECT -0.190 1.190 7.090 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.785 0.545 2.465 ;
        RECT 2.215 1.785 2.385 2.465 ;
        RECT 5.895 1.785 6.065 2.465 ;
      LAYER mcon ;
        RECT 0.375 2.295 0.545 2.465 ;
        RECT 2.215 2.295 2.385 2.465 ;
        RECT 5.895 2.295 6.065 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 6.900 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.216000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.785 4.915 1.275 ;
        RECT 6.125 0.765 6.755 0.935 ;
        RECT 6.355 0.265 6.525 0.765 ;
        RECT 6.355 1.785 6.755 2.115 ;
        RECT 6.585 0.935 6.755 1.785 ;
      LAYER mcon ;
        RECT 4.745 1.105 4.915 1.275 ;
        RECT 6.125 0.765 6.295 0.935 ;
      LAYER met1 ;
        RECT 4.685 1.075 4.975 1.120 ;
        RECT 4.685 1.120 4.975 1.305 ;
        RECT 4.975 1.120 6.140 1.260 ;
        RECT 6.065 0.735 6.355 0.965 ;
        RECT 6.140 0.965 6.280 1.260 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.835 0.265 1.465 0.595 ;
      RECT 1.295 1.785 1.465 2.115 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 2.905 1.445 3.075 2.115 ;
      RECT 3.075 1.785 4.225 2.115 ;
      RECT 4.055 0.265 4.455 0.595 ;
      RECT 4.285 0.595 4.455 1.275 ;
      RECT 4.515 1.785 5.145 2.115 ;
      RECT 4.975 0.265 5.145 0.595 ;
      RECT 5.895 1.445 6.125 1.615 ;
      RECT 6.125 1.265 6.295 1.615 ;
    LAYER mcon ;
      RECT 0.835 0.425 1.005 0.595 ;
      RECT 1.295 1.785 1.465 1.955 ;
      RECT 2.675 0.425 2.845 0.595 ;
      RECT 2.905 1.445 3.075 1.615 ;
      RECT 4.285 1.105 4.455 1.275 ;
      RECT 4.515 1.785 4.685 1.955 ;
      RECT 4.975 0.425 5.145 0.595 ;
      RECT 5.895 1.445 6.065 1.615 ;
    LAYER met1 ;
      RECT 0.775 0.395 1.065 0.625 ;
      RECT 1.065 0.440 1.080 0.765 ;
      RECT 1.080 0.440 1.220 1.120 ;
      RECT 1.080 1.120 1.540 1.260 ;
      RECT 1.235 1.755 1.525 1.800 ;
      RECT 1.235 1.800 4.455 1.940 ;
      RECT 1.235 1.940 1.525 1.985 ;
      RECT 1.540 1.120 1.680 1.460 ;
      RECT 1.540 1.460 4.990 1.600 ;
      RECT 2.615 0.395 2.905 0.440 ;
      RECT 2.615 0.440 4.915 0.580 ;
      RECT 2.615 0.580 2.905 0.625 ;
      RECT 2.845 1.415 3.135 1.460 ;
      RECT 2.845 1.600 3.135 1.645 ;
      RECT 4.225 1.075 4.515 1.305 ;
      RECT 4.300 1.305 4.440 1.460 ;
      RECT 4.455 1.755 4.745 1.985 ;
      RECT 4.915 0.395 5.205 0.625 ;
      RECT 4.990 1.460 5.130 1.800 ;
      RECT 4.990 1.800 5.910 1.940 ;
      RECT 5.835 1.415 6.125 1.645 ;
      RECT 5.910 1.645 6.050 1.940 ;
  END
END otter_ncl__th23_1
END LIBRARY
