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
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.155 0.935 ;
        RECT 1.985 0.765 2.385 0.935 ;
        RECT 1.985 0.785 2.155 1.115 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 2.215 0.765 2.385 0.935 ;
        RECT 2.215 0.765 2.615 0.935 ;
        RECT 2.445 0.765 2.615 0.935 ;
        RECT 2.445 0.765 2.845 0.935 ;
        RECT 2.675 0.765 2.845 0.935 ;
        RECT 2.675 0.765 3.075 0.935 ;
        RECT 2.905 0.765 3.075 0.935 ;
        RECT 2.905 0.765 3.305 0.935 ;
        RECT 2.905 0.785 3.075 1.115 ;
        RECT 3.135 0.765 3.305 0.935 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.365 0.765 3.535 0.935 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.595 0.765 3.765 0.935 ;
        RECT 3.595 0.765 3.995 0.935 ;
        RECT 3.825 0.765 3.995 0.935 ;
        RECT 3.825 0.785 3.995 1.115 ;
        RECT 3.825 1.105 3.995 1.275 ;
        RECT 3.825 1.190 3.995 1.530 ;
        RECT 3.825 1.445 3.995 1.615 ;
        RECT 3.825 1.445 4.225 1.615 ;
        RECT 4.055 1.445 4.225 1.615 ;
        RECT 4.055 1.445 4.455 1.615 ;
        RECT 4.285 1.445 4.455 1.615 ;
        RECT 4.285 1.445 4.685 1.615 ;
        RECT 4.515 1.445 4.685 1.615 ;
        RECT 4.515 1.445 4.915 1.615 ;
        RECT 4.745 1.445 4.915 1.615 ;
        RECT 4.745 1.445 5.145 1.615 ;
        RECT 4.975 1.445 5.145 1.615 ;
        RECT 4.975 1.445 5.375 1.615 ;
        RECT 5.205 1.265 5.375 1.595 ;
        RECT 5.205 1.445 5.375 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.065 0.785 1.235 1.115 ;
        RECT 1.295 0.765 1.465 0.935 ;
        RECT 1.295 0.765 1.695 0.935 ;
        RECT 1.525 0.765 1.695 0.935 ;
        RECT 3.365 1.105 3.535 1.275 ;
        RECT 3.365 1.105 3.535 1.275 ;
        RECT 3.365 1.265 3.535 1.595 ;
        RECT 5.665 0.765 5.835 0.935 ;
        RECT 5.665 0.785 5.835 1.115 ;
      LAYER met1 ;
        RECT 1.465 0.735 1.755 0.965 ;
        RECT 1.540 0.780 1.680 0.920 ;
        RECT 1.540 0.780 1.910 0.920 ;
        RECT 1.770 0.780 1.910 0.920 ;
        RECT 1.770 0.780 2.140 0.920 ;
        RECT 2.000 0.780 2.140 0.920 ;
        RECT 2.000 0.780 2.370 0.920 ;
        RECT 2.230 0.780 2.370 0.920 ;
        RECT 2.230 0.780 2.600 0.920 ;
        RECT 2.460 0.780 2.600 0.920 ;
        RECT 2.460 0.780 2.830 0.920 ;
        RECT 2.690 0.780 2.830 0.920 ;
        RECT 2.690 0.780 3.060 0.920 ;
        RECT 2.920 0.780 3.060 0.920 ;
        RECT 2.920 0.780 3.290 0.920 ;
        RECT 3.150 0.780 3.290 0.920 ;
        RECT 3.150 0.780 3.520 0.920 ;
        RECT 3.305 1.075 3.595 1.305 ;
        RECT 3.380 0.780 3.520 0.920 ;
        RECT 3.380 0.780 3.750 0.920 ;
        RECT 3.380 0.850 3.520 1.190 ;
        RECT 3.380 1.120 3.520 1.260 ;
        RECT 3.610 0.780 3.750 0.920 ;
        RECT 3.610 0.780 3.980 0.920 ;
        RECT 3.840 0.780 3.980 0.920 ;
        RECT 3.840 0.780 4.210 0.920 ;
        RECT 4.070 0.780 4.210 0.920 ;
        RECT 4.070 0.780 4.440 0.920 ;
        RECT 4.300 0.780 4.440 0.920 ;
        RECT 4.300 0.780 4.670 0.920 ;
        RECT 4.530 0.780 4.670 0.920 ;
        RECT 4.530 0.780 4.900 0.920 ;
        RECT 4.760 0.780 4.900 0.920 ;
        RECT 4.760 0.780 5.130 0.920 ;
        RECT 4.990 0.780 5.130 0.920 ;
        RECT 4.990 0.780 5.360 0.920 ;
        RECT 5.220 0.780 5.360 0.920 ;
        RECT 5.220 0.780 5.590 0.920 ;
        RECT 5.450 0.440 5.590 0.580 ;
        RECT 5.450 0.440 5.820 0.580 ;
        RECT 5.450 0.510 5.590 0.850 ;
        RECT 5.450 0.780 5.590 0.920 ;
        RECT 5.590 0.580 5.680 0.845 ;
        RECT 5.590 0.595 5.605 0.965 ;
        RECT 5.605 0.735 5.895 0.965 ;
        RECT 5.680 0.440 5.820 0.580 ;
        RECT 5.680 0.510 5.820 0.850 ;
        RECT 5.680 0.780 5.820 0.920 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 1.265 0.775 1.595 ;
        RECT 0.605 1.445 0.775 1.615 ;
        RECT 0.605 1.445 1.005 1.615 ;
        RECT 0.835 1.445 1.005 1.615 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 1.065 1.445 1.235 1.615 ;
        RECT 1.065 1.445 1.465 1.615 ;
        RECT 1.295 1.445 1.465 1.615 ;
        RECT 1.295 1.445 1.695 1.615 ;
        RECT 1.525 1.265 1.695 1.595 ;
        RECT 1.525 1.445 1.695 1.615 ;
        RECT 1.525 1.445 1.925 1.615 ;
        RECT 1.755 1.445 1.925 1.615 ;
        RECT 1.755 1.445 2.155 1.615 ;
        RECT 1.985 1.445 2.155 1.615 ;
        RECT 1.985 1.445 2.385 1.615 ;
        RECT 2.215 1.445 2.385 1.615 ;
        RECT 2.215 1.445 2.615 1.615 ;
        RECT 2.445 1.265 2.615 1.595 ;
        RECT 2.445 1.445 2.615 1.615 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 -0.085 0.545 0.595 ;
        RECT 0.375 0.265 0.545 0.595 ;
        RECT 2.215 -0.085 2.385 0.595 ;
        RECT 2.215 0.265 2.385 0.595 ;
        RECT 3.135 -0.085 3.305 0.595 ;
        RECT 3.135 0.265 3.305 0.595 ;
        RECT 5.895 -0.085 6.065 0.595 ;
        RECT 5.895 0.265 6.065 0.595 ;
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
        RECT 0.375 1.785 0.545 2.115 ;
        RECT 0.375 1.785 0.545 2.465 ;
        RECT 2.215 1.785 2.385 2.115 ;
        RECT 2.215 1.785 2.385 2.465 ;
        RECT 5.895 1.785 6.065 2.115 ;
        RECT 5.895 1.785 6.065 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 6.900 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.785 4.915 1.115 ;
        RECT 4.745 1.105 4.915 1.275 ;
        RECT 4.745 1.105 4.915 1.275 ;
        RECT 6.125 0.765 6.295 0.935 ;
        RECT 6.125 0.765 6.525 0.935 ;
        RECT 6.355 0.265 6.525 0.595 ;
        RECT 6.355 0.265 6.525 0.595 ;
        RECT 6.355 0.430 6.525 0.850 ;
        RECT 6.355 0.765 6.525 0.935 ;
        RECT 6.355 0.765 6.755 0.935 ;
        RECT 6.355 1.785 6.525 2.115 ;
        RECT 6.355 1.785 6.525 2.115 ;
        RECT 6.355 1.785 6.755 2.115 ;
        RECT 6.585 0.765 6.755 0.935 ;
        RECT 6.585 0.850 6.755 1.190 ;
        RECT 6.585 1.105 6.755 1.275 ;
        RECT 6.585 1.190 6.755 1.530 ;
        RECT 6.585 1.445 6.755 1.615 ;
        RECT 6.585 1.530 6.755 1.950 ;
        RECT 6.585 1.865 6.755 2.035 ;
      LAYER met1 ;
        RECT 4.685 1.075 4.975 1.305 ;
        RECT 4.760 1.120 4.900 1.260 ;
        RECT 4.760 1.120 5.130 1.260 ;
        RECT 4.990 1.120 5.130 1.260 ;
        RECT 4.990 1.120 5.360 1.260 ;
        RECT 5.220 1.120 5.360 1.260 ;
        RECT 5.220 1.120 5.590 1.260 ;
        RECT 5.450 1.120 5.590 1.260 ;
        RECT 5.450 1.120 5.820 1.260 ;
        RECT 5.680 1.120 5.820 1.260 ;
        RECT 5.680 1.120 6.050 1.260 ;
        RECT 5.910 1.120 6.050 1.260 ;
        RECT 5.910 1.120 6.280 1.260 ;
        RECT 6.065 0.735 6.355 0.965 ;
        RECT 6.140 0.780 6.280 0.920 ;
        RECT 6.140 0.850 6.280 1.190 ;
        RECT 6.140 1.120 6.280 1.260 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.835 0.265 1.005 0.595 ;
      RECT 0.835 0.265 1.235 0.595 ;
      RECT 1.065 0.265 1.465 0.595 ;
      RECT 1.065 0.345 1.235 0.515 ;
      RECT 1.295 0.265 1.465 0.595 ;
      RECT 1.295 0.265 1.465 0.595 ;
      RECT 1.295 1.785 1.465 2.115 ;
      RECT 1.295 1.785 1.465 2.115 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 2.905 1.445 3.075 1.615 ;
      RECT 2.905 1.530 3.075 1.950 ;
      RECT 2.905 1.785 3.305 2.115 ;
      RECT 2.905 1.865 3.075 2.035 ;
      RECT 3.135 1.785 3.305 2.115 ;
      RECT 3.135 1.785 3.535 2.115 ;
      RECT 3.365 1.785 3.765 2.115 ;
      RECT 3.365 1.865 3.535 2.035 ;
      RECT 3.595 1.785 3.765 2.115 ;
      RECT 3.595 1.785 3.995 2.115 ;
      RECT 3.825 1.785 4.225 2.115 ;
      RECT 3.825 1.865 3.995 2.035 ;
      RECT 4.055 0.265 4.225 0.595 ;
      RECT 4.055 0.265 4.225 0.595 ;
      RECT 4.055 0.265 4.455 0.595 ;
      RECT 4.055 1.785 4.225 2.115 ;
      RECT 4.055 1.785 4.225 2.115 ;
      RECT 4.285 0.345 4.455 0.515 ;
      RECT 4.285 0.430 4.455 0.850 ;
      RECT 4.285 0.765 4.455 0.935 ;
      RECT 4.285 0.850 4.455 1.190 ;
      RECT 4.285 1.105 4.455 1.275 ;
      RECT 4.515 1.785 4.685 2.115 ;
      RECT 4.515 1.785 4.915 2.115 ;
      RECT 4.745 1.785 5.145 2.115 ;
      RECT 4.745 1.865 4.915 2.035 ;
      RECT 4.975 0.265 5.145 0.595 ;
      RECT 4.975 0.265 5.145 0.595 ;
      RECT 4.975 1.785 5.145 2.115 ;
      RECT 4.975 1.785 5.145 2.115 ;
      RECT 5.895 1.445 6.065 1.615 ;
      RECT 5.895 1.445 6.295 1.615 ;
      RECT 6.125 1.265 6.295 1.595 ;
      RECT 6.125 1.445 6.295 1.615 ;
    LAYER met1 ;
      RECT 0.775 0.395 1.065 0.625 ;
      RECT 0.850 0.440 0.990 0.580 ;
      RECT 0.850 0.440 1.220 0.580 ;
      RECT 1.065 0.580 1.080 0.765 ;
      RECT 1.080 0.440 1.220 0.580 ;
      RECT 1.080 0.510 1.220 0.850 ;
      RECT 1.080 0.780 1.220 0.920 ;
      RECT 1.080 0.850 1.220 1.190 ;
      RECT 1.080 1.120 1.220 1.260 ;
      RECT 1.080 1.120 1.450 1.260 ;
      RECT 1.235 1.755 1.525 1.985 ;
      RECT 1.310 1.120 1.450 1.260 ;
      RECT 1.310 1.120 1.680 1.260 ;
      RECT 1.310 1.800 1.450 1.940 ;
      RECT 1.310 1.800 1.680 1.940 ;
      RECT 1.540 1.120 1.680 1.260 ;
      RECT 1.540 1.190 1.680 1.530 ;
      RECT 1.540 1.460 1.680 1.600 ;
      RECT 1.540 1.460 1.910 1.600 ;
      RECT 1.540 1.800 1.680 1.940 ;
      RECT 1.540 1.800 1.910 1.940 ;
      RECT 1.770 1.460 1.910 1.600 ;
      RECT 1.770 1.460 2.140 1.600 ;
      RECT 1.770 1.800 1.910 1.940 ;
      RECT 1.770 1.800 2.140 1.940 ;
      RECT 2.000 1.460 2.140 1.600 ;
      RECT 2.000 1.460 2.370 1.600 ;
      RECT 2.000 1.800 2.140 1.940 ;
      RECT 2.000 1.800 2.370 1.940 ;
      RECT 2.230 1.460 2.370 1.600 ;
      RECT 2.230 1.460 2.600 1.600 ;
      RECT 2.230 1.800 2.370 1.940 ;
      RECT 2.230 1.800 2.600 1.940 ;
      RECT 2.460 1.460 2.600 1.600 ;
      RECT 2.460 1.460 2.830 1.600 ;
      RECT 2.460 1.800 2.600 1.940 ;
      RECT 2.460 1.800 2.830 1.940 ;
      RECT 2.615 0.395 2.905 0.625 ;
      RECT 2.690 0.440 2.830 0.580 ;
      RECT 2.690 0.440 3.060 0.580 ;
      RECT 2.690 1.460 2.830 1.600 ;
      RECT 2.690 1.460 3.060 1.600 ;
      RECT 2.690 1.800 2.830 1.940 ;
      RECT 2.690 1.800 3.060 1.940 ;
      RECT 2.845 1.415 3.135 1.645 ;
      RECT 2.920 0.440 3.060 0.580 ;
      RECT 2.920 0.440 3.290 0.580 ;
      RECT 2.920 1.460 3.060 1.600 ;
      RECT 2.920 1.460 3.290 1.600 ;
      RECT 2.920 1.800 3.060 1.940 ;
      RECT 2.920 1.800 3.290 1.940 ;
      RECT 3.150 0.440 3.290 0.580 ;
      RECT 3.150 0.440 3.520 0.580 ;
      RECT 3.150 1.460 3.290 1.600 ;
      RECT 3.150 1.460 3.520 1.600 ;
      RECT 3.150 1.800 3.290 1.940 ;
      RECT 3.150 1.800 3.520 1.940 ;
      RECT 3.380 0.440 3.520 0.580 ;
      RECT 3.380 0.440 3.750 0.580 ;
      RECT 3.380 1.460 3.520 1.600 ;
      RECT 3.380 1.460 3.750 1.600 ;
      RECT 3.380 1.800 3.520 1.940 ;
      RECT 3.380 1.800 3.750 1.940 ;
      RECT 3.610 0.440 3.750 0.580 ;
      RECT 3.610 0.440 3.980 0.580 ;
      RECT 3.610 1.460 3.750 1.600 ;
      RECT 3.610 1.460 3.980 1.600 ;
      RECT 3.610 1.800 3.750 1.940 ;
      RECT 3.610 1.800 3.980 1.940 ;
      RECT 3.840 0.440 3.980 0.580 ;
      RECT 3.840 0.440 4.210 0.580 ;
      RECT 3.840 1.460 3.980 1.600 ;
      RECT 3.840 1.460 4.210 1.600 ;
      RECT 3.840 1.800 3.980 1.940 ;
      RECT 3.840 1.800 4.210 1.940 ;
      RECT 4.070 0.440 4.210 0.580 ;
      RECT 4.070 0.440 4.440 0.580 ;
      RECT 4.070 1.460 4.210 1.600 ;
      RECT 4.070 1.460 4.440 1.600 ;
      RECT 4.070 1.800 4.210 1.940 ;
      RECT 4.070 1.800 4.440 1.940 ;
      RECT 4.225 1.075 4.515 1.305 ;
      RECT 4.300 0.440 4.440 0.580 ;
      RECT 4.300 0.440 4.670 0.580 ;
      RECT 4.300 1.120 4.440 1.260 ;
      RECT 4.300 1.190 4.440 1.530 ;
      RECT 4.300 1.460 4.440 1.600 ;
      RECT 4.300 1.460 4.670 1.600 ;
      RECT 4.300 1.800 4.440 1.940 ;
      RECT 4.300 1.800 4.670 1.940 ;
      RECT 4.455 1.755 4.745 1.985 ;
      RECT 4.530 0.440 4.670 0.580 ;
      RECT 4.530 0.440 4.900 0.580 ;
      RECT 4.530 1.460 4.670 1.600 ;
      RECT 4.530 1.460 4.900 1.600 ;
      RECT 4.530 1.800 4.670 1.940 ;
      RECT 4.760 0.440 4.900 0.580 ;
      RECT 4.760 0.440 5.130 0.580 ;
      RECT 4.760 1.460 4.900 1.600 ;
      RECT 4.760 1.460 5.130 1.600 ;
      RECT 4.915 0.395 5.205 0.625 ;
      RECT 4.990 0.440 5.130 0.580 ;
      RECT 4.990 1.460 5.130 1.600 ;
      RECT 4.990 1.530 5.130 1.870 ;
      RECT 4.990 1.800 5.130 1.940 ;
      RECT 4.990 1.800 5.360 1.940 ;
      RECT 5.220 1.800 5.360 1.940 ;
      RECT 5.220 1.800 5.590 1.940 ;
      RECT 5.450 1.800 5.590 1.940 ;
      RECT 5.450 1.800 5.820 1.940 ;
      RECT 5.680 1.800 5.820 1.940 ;
      RECT 5.680 1.800 6.050 1.940 ;
      RECT 5.835 1.415 6.125 1.645 ;
      RECT 5.910 1.460 6.050 1.600 ;
      RECT 5.910 1.530 6.050 1.870 ;
      RECT 5.910 1.800 6.050 1.940 ;
  END
END otter_ncl__th23_1
END LIBRARY
