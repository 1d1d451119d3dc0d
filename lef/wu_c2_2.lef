VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wu_c2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wu_c2_2 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1770 LAYER Metal1 ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 0.500 0.850 3.280 ;
        RECT 0.690 1.730 1.065 2.020 ;
        RECT 0.690 1.860 1.830 2.020 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4238 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.730 3.465 2.020 ;
        RECT 3.255 1.810 3.860 1.970 ;
        RECT 3.700 1.760 3.860 2.020 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4238 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.570 1.730 3.040 2.020 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.180 2.200 0.340 4.000 ;
        RECT 1.200 2.200 1.360 4.000 ;
        RECT 3.050 2.200 3.210 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 0.180 -0.220 0.340 1.200 ;
        RECT 1.200 -0.220 1.360 1.200 ;
        RECT 3.050 -0.220 3.210 1.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.030 1.380 4.230 1.540 ;
      RECT 2.230 0.500 2.390 3.050 ;
      RECT 3.870 0.500 4.030 1.540 ;
      RECT 3.870 2.200 4.030 3.050 ;
      RECT 3.870 2.200 4.230 2.360 ;
      RECT 4.070 1.380 4.230 2.360 ;
  END
END wu_c2_2

END LIBRARY
