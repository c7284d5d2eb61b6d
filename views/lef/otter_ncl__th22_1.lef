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
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.695 0.935 ;
        RECT 1.525 0.785 1.695 1.115 ;
        RECT 1.525 1.105 1.695 1.275 ;
        RECT 1.525 1.105 1.925 1.275 ;
        RECT 1.755 1.105 1.925 1.275 ;
        RECT 1.755 1.105 2.155 1.275 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 1.985 1.190 2.155 1.530 ;
        RECT 1.985 1.445 2.155 1.615 ;
        RECT 1.985 1.445 2.385 1.615 ;
        RECT 2.215 1.445 2.385 1.615 ;
        RECT 2.215 1.445 2.615 1.615 ;
        RECT 2.445 1.445 2.615 1.615 ;
        RECT 2.445 1.445 2.845 1.615 ;
        RECT 2.675 1.445 2.845 1.615 ;
        RECT 2.675 1.445 3.075 1.615 ;
        RECT 2.905 1.265 3.075 1.595 ;
        RECT 2.905 1.445 3.075 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.785 0.775 1.115 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 1.105 1.005 1.275 ;
        RECT 0.835 1.105 1.005 1.275 ;
        RECT 0.835 1.105 1.235 1.275 ;
        RECT 1.065 1.105 1.235 1.275 ;
        RECT 1.065 1.265 1.235 1.595 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 0.835 0.265 1.005 0.595 ;
        RECT 3.135 -0.085 3.305 0.595 ;
        RECT 3.135 0.265 3.305 0.595 ;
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
        RECT 0.835 1.785 1.005 2.115 ;
        RECT 0.835 1.785 1.005 2.465 ;
        RECT 3.135 1.785 3.305 2.115 ;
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
        RECT 2.445 0.785 2.615 1.115 ;
        RECT 2.445 1.105 2.615 1.275 ;
        RECT 2.445 1.105 2.615 1.275 ;
        RECT 3.595 0.265 3.765 0.595 ;
        RECT 3.595 0.265 3.765 0.595 ;
        RECT 3.595 0.265 3.995 0.595 ;
        RECT 3.595 1.445 3.765 1.615 ;
        RECT 3.595 1.445 3.995 1.615 ;
        RECT 3.595 1.530 3.765 1.950 ;
        RECT 3.595 1.785 3.765 2.115 ;
        RECT 3.595 1.785 3.765 2.115 ;
        RECT 3.825 0.345 3.995 0.515 ;
        RECT 3.825 0.430 3.995 0.850 ;
        RECT 3.825 0.765 3.995 0.935 ;
        RECT 3.825 0.850 3.995 1.190 ;
        RECT 3.825 1.105 3.995 1.275 ;
        RECT 3.825 1.190 3.995 1.530 ;
        RECT 3.825 1.445 3.995 1.615 ;
      LAYER met1 ;
        RECT 2.385 1.075 2.675 1.305 ;
        RECT 2.460 1.120 2.600 1.260 ;
        RECT 2.460 1.120 2.830 1.260 ;
        RECT 2.675 0.935 2.690 1.120 ;
        RECT 2.690 0.780 2.830 0.920 ;
        RECT 2.690 0.780 3.060 0.920 ;
        RECT 2.690 0.850 2.830 1.190 ;
        RECT 2.690 1.120 2.830 1.260 ;
        RECT 2.920 0.780 3.060 0.920 ;
        RECT 2.920 0.780 3.290 0.920 ;
        RECT 3.150 0.780 3.290 0.920 ;
        RECT 3.150 0.780 3.520 0.920 ;
        RECT 3.380 0.780 3.520 0.920 ;
        RECT 3.380 0.780 3.750 0.920 ;
        RECT 3.535 0.395 3.825 0.625 ;
        RECT 3.610 0.440 3.750 0.580 ;
        RECT 3.610 0.510 3.750 0.850 ;
        RECT 3.610 0.780 3.750 0.920 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.375 0.265 0.545 0.595 ;
      RECT 0.375 0.265 0.545 0.595 ;
      RECT 0.375 1.785 0.545 2.115 ;
      RECT 0.375 1.785 0.545 2.115 ;
      RECT 1.525 1.445 1.695 1.615 ;
      RECT 1.525 1.530 1.695 1.950 ;
      RECT 1.525 1.785 1.925 2.115 ;
      RECT 1.525 1.865 1.695 2.035 ;
      RECT 1.755 0.265 1.925 0.595 ;
      RECT 1.755 0.265 1.925 0.595 ;
      RECT 1.755 0.265 2.155 0.595 ;
      RECT 1.755 1.785 1.925 2.115 ;
      RECT 1.755 1.785 1.925 2.115 ;
      RECT 1.985 0.345 2.155 0.515 ;
      RECT 1.985 0.430 2.155 0.850 ;
      RECT 1.985 0.765 2.155 0.935 ;
      RECT 2.215 1.785 2.385 2.115 ;
      RECT 2.215 1.785 2.615 2.115 ;
      RECT 2.445 1.785 2.845 2.115 ;
      RECT 2.445 1.865 2.615 2.035 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 2.675 1.785 2.845 2.115 ;
      RECT 2.675 1.785 2.845 2.115 ;
      RECT 3.365 0.785 3.535 1.115 ;
      RECT 3.365 1.105 3.535 1.275 ;
    LAYER met1 ;
      RECT 0.315 0.395 0.605 0.625 ;
      RECT 0.315 1.755 0.605 1.985 ;
      RECT 0.390 0.440 0.530 0.580 ;
      RECT 0.390 0.440 0.760 0.580 ;
      RECT 0.390 1.800 0.530 1.940 ;
      RECT 0.390 1.800 0.760 1.940 ;
      RECT 0.620 0.440 0.760 0.580 ;
      RECT 0.620 0.440 0.990 0.580 ;
      RECT 0.620 1.800 0.760 1.940 ;
      RECT 0.620 1.800 0.990 1.940 ;
      RECT 0.850 0.440 0.990 0.580 ;
      RECT 0.850 0.440 1.220 0.580 ;
      RECT 0.850 1.800 0.990 1.940 ;
      RECT 0.850 1.800 1.220 1.940 ;
      RECT 1.080 0.440 1.220 0.580 ;
      RECT 1.080 0.440 1.450 0.580 ;
      RECT 1.080 1.800 1.220 1.940 ;
      RECT 1.080 1.800 1.450 1.940 ;
      RECT 1.310 0.440 1.450 0.580 ;
      RECT 1.310 0.440 1.680 0.580 ;
      RECT 1.310 1.800 1.450 1.940 ;
      RECT 1.310 1.800 1.680 1.940 ;
      RECT 1.465 1.415 1.755 1.645 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.910 0.580 ;
      RECT 1.540 1.460 1.680 1.600 ;
      RECT 1.540 1.460 1.910 1.600 ;
      RECT 1.540 1.800 1.680 1.940 ;
      RECT 1.540 1.800 1.910 1.940 ;
      RECT 1.755 1.275 1.770 1.460 ;
      RECT 1.770 0.440 1.910 0.580 ;
      RECT 1.770 0.440 2.140 0.580 ;
      RECT 1.770 1.120 1.910 1.260 ;
      RECT 1.770 1.120 2.140 1.260 ;
      RECT 1.770 1.190 1.910 1.530 ;
      RECT 1.770 1.460 1.910 1.600 ;
      RECT 1.770 1.460 2.140 1.600 ;
      RECT 1.770 1.800 1.910 1.940 ;
      RECT 1.770 1.800 2.140 1.940 ;
      RECT 1.925 0.735 2.215 0.965 ;
      RECT 2.000 0.440 2.140 0.580 ;
      RECT 2.000 0.440 2.370 0.580 ;
      RECT 2.000 0.780 2.140 0.920 ;
      RECT 2.000 0.850 2.140 1.190 ;
      RECT 2.000 1.120 2.140 1.260 ;
      RECT 2.000 1.460 2.140 1.600 ;
      RECT 2.000 1.460 2.370 1.600 ;
      RECT 2.000 1.800 2.140 1.940 ;
      RECT 2.000 1.800 2.370 1.940 ;
      RECT 2.155 1.755 2.445 1.985 ;
      RECT 2.230 0.440 2.370 0.580 ;
      RECT 2.230 0.440 2.600 0.580 ;
      RECT 2.230 1.460 2.370 1.600 ;
      RECT 2.230 1.460 2.600 1.600 ;
      RECT 2.230 1.800 2.370 1.940 ;
      RECT 2.460 0.440 2.600 0.580 ;
      RECT 2.460 0.440 2.830 0.580 ;
      RECT 2.460 1.460 2.600 1.600 ;
      RECT 2.460 1.460 2.830 1.600 ;
      RECT 2.615 0.395 2.905 0.625 ;
      RECT 2.690 0.440 2.830 0.580 ;
      RECT 2.690 1.460 2.830 1.600 ;
      RECT 2.690 1.530 2.830 1.870 ;
      RECT 2.690 1.800 2.830 1.940 ;
      RECT 2.690 1.800 3.060 1.940 ;
      RECT 2.920 1.800 3.060 1.940 ;
      RECT 2.920 1.800 3.290 1.940 ;
      RECT 3.150 1.800 3.290 1.940 ;
      RECT 3.150 1.800 3.520 1.940 ;
      RECT 3.305 1.075 3.595 1.305 ;
      RECT 3.380 1.120 3.520 1.260 ;
      RECT 3.380 1.190 3.520 1.530 ;
      RECT 3.380 1.460 3.520 1.600 ;
      RECT 3.380 1.530 3.520 1.870 ;
      RECT 3.380 1.800 3.520 1.940 ;
  END
END otter_ncl__th22_1
END LIBRARY
