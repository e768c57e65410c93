VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO setro_ddpl_and2_1
  CLASS CORE ;
  FOREIGN setro_ddpl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 2.560 2.140 3.800 2.700 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 5.870 2.820 6.370 3.380 ;
        RECT 6.060 2.480 6.370 2.820 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.920 1.460 5.220 1.620 ;
        RECT 4.320 0.890 5.220 1.460 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 4.320 2.300 4.840 2.840 ;
        RECT 4.320 2.140 6.920 2.300 ;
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
        RECT 8.590 2.690 9.010 2.740 ;
        RECT 7.520 2.530 9.010 2.690 ;
        RECT 8.590 0.500 9.010 2.530 ;
    END
  END YN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
        RECT 0.640 3.070 0.900 3.560 ;
        RECT 1.710 2.300 1.870 3.560 ;
        RECT 3.050 3.070 3.310 3.560 ;
        RECT 4.460 3.070 4.720 3.560 ;
        RECT 5.530 3.020 5.690 3.560 ;
        RECT 7.060 3.020 7.220 3.560 ;
        RECT 8.030 3.070 8.290 3.560 ;
        RECT 1.520 2.140 1.870 2.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.660 0.220 1.920 0.710 ;
        RECT 4.460 0.220 4.720 0.710 ;
        RECT 7.010 0.220 7.270 0.710 ;
        RECT 0.000 -0.220 9.120 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.220 1.960 2.380 3.160 ;
        RECT 3.980 1.960 4.140 3.160 ;
        RECT 5.020 2.640 5.180 3.160 ;
        RECT 6.550 2.640 6.710 3.160 ;
        RECT 5.020 2.480 5.880 2.640 ;
        RECT 6.550 2.480 7.260 2.640 ;
        RECT 7.100 2.300 7.260 2.480 ;
        RECT 7.100 2.140 8.240 2.300 ;
        RECT 8.080 2.010 8.240 2.140 ;
        RECT 0.530 1.800 2.380 1.960 ;
        RECT 3.050 1.800 7.410 1.960 ;
        RECT 0.530 1.280 0.690 1.800 ;
        RECT 8.080 1.750 8.380 2.010 ;
        RECT 7.710 1.620 7.870 1.670 ;
        RECT 5.530 1.460 7.870 1.620 ;
        RECT 0.530 1.120 2.890 1.280 ;
        RECT 2.730 0.840 2.890 1.120 ;
        RECT 3.100 0.840 3.630 1.100 ;
        RECT 5.530 1.040 5.690 1.460 ;
        RECT 7.710 1.410 7.870 1.460 ;
        RECT 8.080 1.050 8.240 1.750 ;
        RECT 5.990 0.890 8.240 1.050 ;
  END
END setro_ddpl_and2_1
END LIBRARY
