VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wu_ac2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wu_ac2_1 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1770 LAYER Metal1 ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.585 1.860 2.700 2.020 ;
        RECT 1.815 1.730 2.025 2.020 ;
        RECT 2.540 0.500 2.700 3.280 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 1.380 0.585 1.540 ;
        RECT 0.375 1.380 0.585 2.020 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3874 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 1.860 1.065 2.020 ;
        RECT 0.855 1.380 1.065 2.020 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
        RECT 0.180 2.200 0.340 4.000 ;
        RECT 2.030 2.200 2.190 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.180 -0.220 0.340 1.200 ;
        RECT 2.030 -0.220 2.190 1.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.500 1.160 1.200 ;
      RECT 1.000 1.040 1.405 1.200 ;
      RECT 1.000 2.200 1.160 3.280 ;
      RECT 1.000 2.200 1.405 2.360 ;
      RECT 1.245 1.040 1.405 2.360 ;
      RECT 1.245 1.380 2.360 1.540 ;
  END
END wu_ac2_1

END LIBRARY
