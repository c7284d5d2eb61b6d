# otter_ncl__th23_1, written by otter_lint.layout.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO otter_ncl__th23_1
  CLASS CORE ;
  FOREIGN otter_ncl__th23_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.380 ;
  SYMMETRY X Y ;
  SITE otter7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.230400 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 1.525 0.935 ;
        RECT 0.605 0.935 0.775 1.275 ;
        RECT 1.525 0.765 1.695 1.115 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.230400 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.445 ;
        RECT 1.065 1.445 1.985 1.615 ;
        RECT 1.985 1.265 2.155 1.615 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.230400 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 3.365 0.935 ;
        RECT 2.445 0.935 2.615 1.115 ;
        RECT 3.365 0.765 3.535 1.275 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 -0.085 0.545 0.595 ;
        RECT 1.295 -0.085 1.465 0.595 ;
        RECT 4.055 -0.085 4.225 0.595 ;
        RECT 4.975 -0.085 5.145 0.595 ;
      LAYER mcon ;
        RECT 0.375 -0.085 0.545 0.085 ;
        RECT 1.295 -0.085 1.465 0.085 ;
        RECT 4.055 -0.085 4.225 0.085 ;
        RECT 4.975 -0.085 5.145 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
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
        RECT -0.190 1.190 6.170 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 1.755 1.785 1.925 2.465 ;
        RECT 5.435 1.785 5.605 2.465 ;
      LAYER mcon ;
        RECT 1.755 2.295 1.925 2.465 ;
        RECT 5.435 2.295 5.605 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 5.980 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.216000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.265 3.075 1.445 ;
        RECT 2.905 1.445 3.825 1.615 ;
        RECT 3.825 1.105 4.745 1.275 ;
        RECT 3.825 1.275 3.995 1.615 ;
        RECT 4.745 0.765 5.435 0.935 ;
        RECT 4.745 0.935 4.915 1.785 ;
        RECT 4.745 1.785 5.145 2.115 ;
        RECT 5.435 0.265 5.605 0.935 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.375 1.785 1.005 2.115 ;
      RECT 0.835 0.265 1.005 0.595 ;
      RECT 1.295 1.785 1.465 2.115 ;
      RECT 1.985 0.265 2.155 0.935 ;
      RECT 2.155 0.265 2.385 0.595 ;
      RECT 2.215 1.785 2.385 2.115 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 3.135 0.265 3.305 0.595 ;
      RECT 3.135 1.785 3.305 2.115 ;
      RECT 3.595 1.785 3.765 2.115 ;
      RECT 4.055 1.785 4.285 2.115 ;
      RECT 4.285 1.445 4.455 2.115 ;
      RECT 5.205 1.105 5.375 1.595 ;
    LAYER mcon ;
      RECT 0.835 0.425 1.005 0.595 ;
      RECT 0.835 1.785 1.005 1.955 ;
      RECT 1.295 1.785 1.465 1.955 ;
      RECT 1.985 0.765 2.155 0.935 ;
      RECT 2.215 1.785 2.385 1.955 ;
      RECT 2.675 0.425 2.845 0.595 ;
      RECT 3.135 0.425 3.305 0.595 ;
      RECT 3.135 1.785 3.305 1.955 ;
      RECT 3.595 1.785 3.765 1.955 ;
      RECT 4.285 1.445 4.455 1.615 ;
      RECT 5.205 1.105 5.375 1.275 ;
    LAYER met1 ;
      RECT 0.775 0.395 1.065 0.440 ;
      RECT 0.775 0.440 2.615 0.580 ;
      RECT 0.775 0.580 1.065 0.625 ;
      RECT 0.775 1.755 1.065 1.985 ;
      RECT 0.850 1.460 2.460 1.600 ;
      RECT 0.850 1.600 0.990 1.755 ;
      RECT 1.235 1.755 1.525 1.800 ;
      RECT 1.235 1.800 2.155 1.940 ;
      RECT 1.235 1.940 1.525 1.985 ;
      RECT 1.925 0.735 2.215 0.780 ;
      RECT 1.925 0.780 5.220 0.920 ;
      RECT 1.925 0.920 2.215 0.965 ;
      RECT 2.155 1.755 2.445 1.985 ;
      RECT 2.460 1.120 2.600 1.600 ;
      RECT 2.600 1.120 2.690 1.710 ;
      RECT 2.615 0.395 2.905 0.625 ;
      RECT 2.690 1.120 2.830 1.800 ;
      RECT 2.690 1.800 3.075 1.940 ;
      RECT 3.075 0.395 3.365 0.625 ;
      RECT 3.075 1.755 3.365 1.985 ;
      RECT 3.150 0.625 3.290 0.780 ;
      RECT 3.150 1.460 4.225 1.600 ;
      RECT 3.150 1.600 3.290 1.755 ;
      RECT 3.535 1.755 3.825 1.800 ;
      RECT 3.535 1.800 3.825 1.985 ;
      RECT 3.825 1.800 4.760 1.940 ;
      RECT 4.225 1.415 4.515 1.645 ;
      RECT 4.760 0.920 4.900 1.940 ;
      RECT 5.145 1.075 5.435 1.305 ;
      RECT 5.220 0.780 5.360 1.075 ;
  END
END otter_ncl__th23_1
END LIBRARY
