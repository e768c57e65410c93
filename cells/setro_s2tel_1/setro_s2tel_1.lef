VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO setro_s2tel_1
  CLASS CORE ;
  FOREIGN setro_s2tel_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.289900 ;
    PORT
      LAYER Metal1 ;
        RECT 2.100 1.900 3.110 2.220 ;
    END
  END A
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.462800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.050 1.500 1.350 1.800 ;
    END
  END CK
  PIN CKD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.188500 ;
    PORT
      LAYER Metal1 ;
        RECT 4.650 2.010 5.010 2.270 ;
    END
  END CKD
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 0.420 0.360 3.380 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.870 0.420 6.120 3.380 ;
    END
  END YN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
        RECT 0.660 2.790 0.920 3.560 ;
        RECT 2.220 2.770 2.480 3.560 ;
        RECT 3.750 2.770 4.010 3.560 ;
        RECT 5.310 2.790 5.570 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 0.220 0.870 0.760 ;
        RECT 2.780 0.220 2.940 0.990 ;
        RECT 5.360 0.220 5.520 0.760 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.220 2.610 1.380 2.980 ;
        RECT 4.850 2.610 5.010 2.980 ;
        RECT 0.570 2.450 1.920 2.610 ;
        RECT 0.570 1.950 0.730 2.450 ;
        RECT 1.760 1.120 1.920 2.450 ;
        RECT 3.290 2.110 3.450 2.580 ;
        RECT 4.310 2.450 5.660 2.610 ;
        RECT 3.290 1.850 4.130 2.110 ;
        RECT 1.170 0.780 2.480 0.940 ;
        RECT 3.290 0.930 3.450 1.850 ;
        RECT 4.310 1.120 4.470 2.450 ;
        RECT 5.500 1.950 5.660 2.450 ;
        RECT 3.750 0.780 5.060 0.940 ;
  END
END setro_s2tel_1
END LIBRARY
