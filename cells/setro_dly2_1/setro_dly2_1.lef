VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO setro_dly2_1
  CLASS CORE ;
  FOREIGN setro_dly2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.093600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.580 1.300 0.880 1.800 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.583800 ;
    PORT
      LAYER Metal1 ;
        RECT 3.290 0.520 3.550 3.120 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.840 2.860 1.000 3.560 ;
        RECT 2.740 2.860 2.900 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.840 0.220 1.000 0.780 ;
        RECT 2.740 0.220 2.900 0.780 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.220 2.310 0.380 3.120 ;
        RECT 0.220 2.050 1.270 2.310 ;
        RECT 0.220 0.520 0.380 2.050 ;
        RECT 1.520 1.810 1.680 3.120 ;
        RECT 2.060 2.260 2.220 3.120 ;
        RECT 2.060 2.100 3.070 2.260 ;
        RECT 1.520 1.550 2.610 1.810 ;
        RECT 1.520 0.520 1.680 1.550 ;
        RECT 2.860 1.260 3.070 2.100 ;
        RECT 2.060 1.100 3.070 1.260 ;
        RECT 2.060 0.520 2.220 1.100 ;
  END
END setro_dly2_1
END LIBRARY
