VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wu_wchb_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wu_wchb_buf 0 0 ;
  SIZE 9.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN LACK_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6620 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.970 0.500 8.130 2.020 ;
        RECT 7.970 1.730 8.265 2.020 ;
        RECT 7.970 1.860 8.640 2.020 ;
        RECT 8.480 1.860 8.640 3.280 ;
    END
  END LACK_B
  PIN R0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4188 LAYER Metal1 ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.755 0.365 3.045 ;
        RECT 0.180 0.500 0.340 3.280 ;
        RECT 0.180 1.730 0.585 2.020 ;
        RECT 0.180 1.860 1.415 2.020 ;
    END
  END R0
  PIN R1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4188 LAYER Metal1 ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.875 1.860 7.780 2.020 ;
        RECT 6.950 0.500 7.110 3.280 ;
        RECT 6.950 1.730 7.305 2.020 ;
    END
  END R1
  PIN L0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.060 1.380 2.505 1.640 ;
        RECT 2.295 1.380 2.505 1.670 ;
    END
  END L0
  PIN L1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.380 4.905 1.670 ;
        RECT 4.695 1.380 5.200 1.640 ;
    END
  END L1
  PIN RACK_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.690 1.380 3.555 1.640 ;
        RECT 2.775 1.380 2.985 1.670 ;
    END
  END RACK_B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3848 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.380 3.945 1.670 ;
        RECT 3.735 1.380 4.515 1.640 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
        RECT 0.690 2.200 0.850 4.000 ;
        RECT 2.800 2.200 2.960 4.000 ;
        RECT 4.390 2.200 4.550 4.000 ;
        RECT 6.440 2.200 6.600 4.000 ;
        RECT 7.460 2.200 7.620 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.120 0.220 ;
        RECT 0.690 -0.220 0.850 1.200 ;
        RECT 3.340 -0.220 3.500 1.200 ;
        RECT 3.850 -0.220 4.010 1.200 ;
        RECT 6.440 -0.220 6.600 1.200 ;
        RECT 7.460 -0.220 7.620 1.200 ;
        RECT 8.480 -0.220 8.640 1.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.520 1.380 1.880 1.540 ;
      RECT 1.720 0.500 1.880 3.280 ;
      RECT 1.720 1.860 3.500 2.020 ;
      RECT 2.800 0.500 2.960 1.200 ;
      RECT 3.340 1.860 3.500 2.900 ;
      RECT 3.850 1.860 4.010 2.900 ;
      RECT 3.850 1.860 5.570 2.020 ;
      RECT 4.390 0.500 4.550 1.200 ;
      RECT 5.410 0.500 5.570 3.280 ;
      RECT 5.410 1.380 6.770 1.540 ;
      RECT 7.970 2.200 8.130 3.280 ;
      RECT 8.310 1.380 8.785 1.540 ;
      RECT 8.495 1.380 8.785 1.590 ;
    LAYER Via1 ;
      RECT 0.165 2.805 0.355 2.995 ;
      RECT 8.545 1.390 8.735 1.580 ;
    LAYER Metal2 ;
      RECT 0.160 2.755 0.360 3.045 ;
      RECT 0.160 2.800 8.740 3.000 ;
      RECT 8.495 1.385 8.785 1.585 ;
      RECT 8.540 1.385 8.740 3.000 ;
  END
END wu_wchb_buf

END LIBRARY
