VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO setro_ddpl_and2_1
  CLASS CORE ;
  FOREIGN setro_ddpl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 2.560 2.280 3.510 2.700 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 5.580 2.820 6.080 3.380 ;
        RECT 5.770 2.480 6.080 2.820 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.830 1.460 4.930 1.620 ;
        RECT 4.030 0.890 4.930 1.460 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 4.030 2.300 4.550 2.840 ;
        RECT 4.030 2.140 6.630 2.300 ;
    END
  END BN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.774800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.120 2.690 0.350 2.740 ;
        RECT 0.120 2.530 1.410 2.690 ;
        RECT 0.120 0.500 0.350 2.530 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.774800 ;
    PORT
      LAYER Metal1 ;
        RECT 8.300 2.690 8.530 2.740 ;
        RECT 7.230 2.530 8.530 2.690 ;
        RECT 8.300 0.500 8.530 2.530 ;
    END
  END YN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.640 4.000 ;
        RECT 0.640 3.070 0.900 3.560 ;
        RECT 1.710 2.300 1.870 3.560 ;
        RECT 2.760 3.070 3.020 3.560 ;
        RECT 4.170 3.070 4.430 3.560 ;
        RECT 5.240 3.020 5.400 3.560 ;
        RECT 6.770 3.020 6.930 3.560 ;
        RECT 7.740 3.070 8.000 3.560 ;
        RECT 1.520 2.140 1.870 2.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.660 0.220 1.920 0.710 ;
        RECT 4.170 0.220 4.430 0.710 ;
        RECT 6.720 0.220 6.980 0.710 ;
        RECT 0.000 -0.220 8.640 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.220 1.960 2.380 3.160 ;
        RECT 3.690 1.960 3.850 3.160 ;
        RECT 4.730 2.640 4.890 3.160 ;
        RECT 6.260 2.640 6.420 3.160 ;
        RECT 4.730 2.480 5.590 2.640 ;
        RECT 6.260 2.480 6.970 2.640 ;
        RECT 6.810 2.300 6.970 2.480 ;
        RECT 6.810 2.140 7.950 2.300 ;
        RECT 7.790 2.010 7.950 2.140 ;
        RECT 0.530 1.800 2.380 1.960 ;
        RECT 2.760 1.800 7.120 1.960 ;
        RECT 0.530 1.280 0.690 1.800 ;
        RECT 7.790 1.750 8.090 2.010 ;
        RECT 5.240 1.520 5.750 1.620 ;
        RECT 7.420 1.520 7.580 1.670 ;
        RECT 5.240 1.360 7.580 1.520 ;
        RECT 0.530 1.120 2.690 1.280 ;
        RECT 2.530 0.840 2.690 1.120 ;
        RECT 2.900 0.840 3.430 1.100 ;
        RECT 5.240 1.040 5.400 1.360 ;
        RECT 7.790 1.050 7.950 1.750 ;
        RECT 5.700 0.890 7.950 1.050 ;
  END
END setro_ddpl_and2_1
END LIBRARY
