VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO setro_dly2_1
  CLASS CORE ;
  FOREIGN setro_dly2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.093600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.530 1.200 0.810 1.700 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.472600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.000 0.520 3.220 3.120 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
        RECT 0.700 2.860 0.860 3.560 ;
        RECT 2.490 2.860 2.650 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.700 0.220 0.860 0.780 ;
        RECT 2.490 0.220 2.650 0.780 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.190 2.220 0.350 3.120 ;
        RECT 0.190 1.960 1.160 2.220 ;
        RECT 0.190 0.520 0.350 1.960 ;
        RECT 1.340 1.710 1.500 3.120 ;
        RECT 1.850 2.050 2.010 3.120 ;
        RECT 1.850 1.890 2.820 2.050 ;
        RECT 1.340 1.550 2.350 1.710 ;
        RECT 1.340 0.520 1.500 1.550 ;
        RECT 2.660 1.370 2.820 1.890 ;
        RECT 1.850 1.160 2.820 1.370 ;
        RECT 1.850 0.520 2.010 1.160 ;
  END
END setro_dly2_1
END LIBRARY
