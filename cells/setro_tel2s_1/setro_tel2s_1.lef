VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO setro_tel2s_1
  CLASS CORE ;
  FOREIGN setro_tel2s_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.163800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.190 1.920 0.590 2.460 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.163800 ;
    PORT
      LAYER Metal1 ;
        RECT 4.690 1.920 5.090 2.460 ;
    END
  END DN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.148200 ;
    ANTENNADIFFAREA 0.584200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 2.000 1.950 2.980 ;
        RECT 1.790 1.840 3.030 2.000 ;
        RECT 1.790 1.660 1.950 1.840 ;
        RECT 1.790 1.500 2.460 1.660 ;
        RECT 2.300 0.740 2.460 1.500 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.260 2.720 0.420 3.560 ;
        RECT 1.280 2.720 1.440 3.560 ;
        RECT 2.560 2.720 2.720 3.560 ;
        RECT 3.840 2.720 4.000 3.560 ;
        RECT 4.860 2.720 5.020 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.280 0.220 1.440 1.000 ;
        RECT 3.840 0.220 4.000 1.000 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.770 1.740 0.930 2.980 ;
        RECT 3.330 2.340 3.490 2.980 ;
        RECT 2.250 2.180 3.490 2.340 ;
        RECT 1.420 1.740 1.580 1.790 ;
        RECT 0.260 1.580 1.580 1.740 ;
        RECT 3.330 1.660 3.490 2.180 ;
        RECT 0.260 0.690 0.420 1.580 ;
        RECT 1.420 1.530 1.580 1.580 ;
        RECT 2.820 1.500 3.490 1.660 ;
        RECT 3.700 1.740 3.860 1.790 ;
        RECT 4.350 1.740 4.510 2.980 ;
        RECT 3.700 1.580 5.020 1.740 ;
        RECT 3.700 1.530 3.860 1.580 ;
        RECT 2.820 0.740 2.980 1.500 ;
        RECT 4.860 0.690 5.020 1.580 ;
  END
END setro_tel2s_1
END LIBRARY
