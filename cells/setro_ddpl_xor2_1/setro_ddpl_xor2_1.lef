VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO setro_ddpl_xor2_1
  CLASS CORE ;
  FOREIGN setro_ddpl_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.296400 ;
    PORT
      LAYER Metal1 ;
        RECT 3.420 2.060 3.720 2.420 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.296400 ;
    PORT
      LAYER Metal1 ;
        RECT 4.950 2.060 5.250 2.500 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.296400 ;
    PORT
      LAYER Metal1 ;
        RECT 4.130 2.060 4.430 2.420 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.296400 ;
    PORT
      LAYER Metal1 ;
        RECT 5.100 0.400 5.800 0.980 ;
    END
  END BN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.455200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.530 2.610 1.250 2.870 ;
        RECT 0.530 2.540 0.690 2.610 ;
        RECT 0.370 0.740 0.690 2.540 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.455200 ;
    PORT
      LAYER Metal1 ;
        RECT 7.160 1.650 7.320 2.440 ;
        RECT 7.160 1.390 7.900 1.650 ;
        RECT 7.510 0.740 7.900 1.390 ;
    END
  END YN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
        RECT 0.190 2.720 0.350 3.560 ;
        RECT 1.550 2.720 1.710 3.560 ;
        RECT 2.570 2.720 2.730 3.560 ;
        RECT 4.100 2.720 4.260 3.560 ;
        RECT 5.380 2.720 5.540 3.560 ;
        RECT 6.650 2.720 6.810 3.560 ;
        RECT 7.670 2.720 7.830 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.550 0.220 1.710 1.000 ;
        RECT 4.100 0.220 4.260 1.000 ;
        RECT 6.650 0.220 6.810 1.000 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.910 3.370 3.240 3.380 ;
        RECT 2.910 3.210 3.750 3.370 ;
        RECT 2.910 3.120 3.240 3.210 ;
        RECT 2.060 2.540 2.220 2.860 ;
        RECT 1.430 2.430 2.730 2.540 ;
        RECT 0.870 2.380 2.730 2.430 ;
        RECT 0.870 2.270 1.600 2.380 ;
        RECT 0.870 1.810 1.030 2.270 ;
        RECT 1.160 1.360 2.050 1.520 ;
        RECT 1.890 0.760 2.050 1.360 ;
        RECT 2.570 1.160 2.730 2.380 ;
        RECT 3.080 1.160 3.240 3.120 ;
        RECT 3.590 2.600 3.750 3.210 ;
        RECT 4.610 1.860 4.770 2.860 ;
        RECT 6.140 2.090 6.300 2.860 ;
        RECT 5.630 1.930 6.980 2.090 ;
        RECT 3.760 1.700 5.280 1.860 ;
        RECT 3.760 0.760 3.920 1.700 ;
        RECT 5.120 1.160 5.280 1.700 ;
        RECT 5.630 1.160 5.790 1.930 ;
        RECT 6.820 1.810 6.980 1.930 ;
        RECT 1.890 0.600 3.920 0.760 ;
  END
END setro_ddpl_xor2_1
END LIBRARY
