VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sabl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sabl_buf_1 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 1.680 1.550 1.840 1.810 ;
      RECT 0.780 1.600 2.100 1.760 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 1.240 1.130 1.400 1.390 ;
      RECT 0.780 1.180 2.100 1.340 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 0.340 0.500 0.500 0.760 ;
      RECT 0.340 2.780 0.500 3.040 ;
      RECT 0.340 0.520 0.500 3.030 ;
      RECT 0.420 2.020 2.120 2.180 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 2.380 0.500 2.540 0.760 ;
      RECT 2.380 2.780 2.540 3.040 ;
      RECT 2.380 0.520 2.540 3.030 ;
      RECT 0.760 2.440 2.460 2.600 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.850 2.780 1.010 3.040 ;
      RECT 1.870 2.780 2.030 3.040 ;
      RECT 0.850 2.820 1.010 3.860 ;
      RECT 1.870 2.820 2.030 3.860 ;
      RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.850 0.500 1.010 0.760 ;
      RECT 1.870 0.500 2.030 0.760 ;
      RECT 0.850 -0.080 1.010 0.680 ;
      RECT 1.870 -0.080 2.030 0.680 ;
      RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
END sabl_buf_1

END LIBRARY
