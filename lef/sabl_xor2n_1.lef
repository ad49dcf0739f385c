VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sabl_xor2n_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sabl_xor2n_1 0 0 ;
  SIZE 10.560 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 4.690 2.810 4.850 3.070 ;
      RECT 3.090 2.860 4.920 3.020 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 3.160 2.390 3.320 2.650 ;
      RECT 3.090 2.440 4.920 2.600 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 0.610 2.390 0.770 2.650 ;
      RECT 1.630 2.390 1.790 2.650 ;
      RECT 0.540 2.440 2.370 2.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 1.120 2.810 1.280 3.070 ;
      RECT 2.140 2.810 2.300 3.070 ;
      RECT 0.540 2.860 2.370 3.020 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 5.710 2.390 5.870 2.650 ;
      RECT 5.375 2.440 6.805 2.600 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 6.985 0.500 7.145 0.760 ;
      RECT 6.985 2.780 7.145 3.040 ;
      RECT 6.985 0.520 7.145 3.030 ;
      RECT 6.985 2.020 9.040 2.180 ;
      RECT 8.810 1.950 9.110 2.250 ;
      RECT 7.575 2.020 9.105 2.180 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 9.535 0.500 9.695 0.760 ;
      RECT 9.535 2.780 9.695 3.040 ;
      RECT 9.535 0.520 9.695 3.030 ;
      RECT 7.640 1.600 9.695 1.760 ;
      RECT 7.570 1.530 7.870 1.830 ;
      RECT 7.575 1.600 9.105 1.760 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 6.475 2.780 6.635 3.040 ;
      RECT 7.495 2.780 7.655 3.040 ;
      RECT 9.025 2.780 9.185 3.040 ;
      RECT 10.045 2.780 10.205 3.040 ;
      RECT 6.475 2.820 6.635 3.860 ;
      RECT 10.045 2.820 10.205 3.860 ;
      RECT 7.495 2.820 7.655 3.860 ;
      RECT 9.025 2.820 9.185 3.860 ;
      RECT 8.260 2.520 8.420 3.860 ;
      RECT 8.260 2.470 8.420 2.730 ;
      RECT 0.000 3.560 10.560 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 3.925 0.500 4.085 0.760 ;
      RECT 3.925 -0.080 4.085 0.680 ;
      RECT 0.000 -0.220 10.560 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
      RECT 0.865 0.500 1.025 0.760 ;
      RECT 4.945 0.500 5.105 0.760 ;
      RECT 0.865 0.550 1.025 1.830 ;
      RECT 0.865 1.670 5.105 1.830 ;
      RECT 4.945 0.550 5.105 1.830 ;
      RECT 1.885 0.500 2.045 0.760 ;
      RECT 2.905 0.500 3.065 0.760 ;
      RECT 1.885 0.550 2.045 1.490 ;
      RECT 1.885 1.330 3.065 1.490 ;
      RECT 2.905 0.550 3.065 1.490 ;
      RECT 0.355 0.500 0.515 0.760 ;
      RECT 2.395 0.500 2.555 0.760 ;
      RECT 7.495 0.500 7.655 0.760 ;
      RECT 8.005 0.500 8.165 0.760 ;
      RECT 7.445 0.500 8.215 0.760 ;
      RECT 7.935 0.475 8.235 0.785 ;
      RECT 0.285 0.475 0.585 0.785 ;
      RECT 2.325 0.475 2.625 0.785 ;
      RECT 1.375 0.500 1.535 0.760 ;
      RECT 8.515 0.500 8.675 0.760 ;
      RECT 9.025 0.500 9.185 0.760 ;
      RECT 8.465 0.500 9.235 0.760 ;
      RECT 8.960 0.485 9.250 1.185 ;
      RECT 1.375 0.550 1.535 1.120 ;
      RECT 8.960 0.935 9.250 1.145 ;
      RECT 1.310 0.935 1.600 1.145 ;
      RECT 3.415 0.500 3.575 0.760 ;
      RECT 4.435 0.500 4.595 0.760 ;
      RECT 3.415 0.550 3.575 1.490 ;
      RECT 3.415 1.330 4.595 1.490 ;
      RECT 4.435 0.550 4.595 1.490 ;
      LAYER Metal2 ;
      RECT 0.335 0.530 8.185 0.730 ;
      RECT 7.940 0.530 8.230 0.730 ;
      RECT 0.290 0.530 0.580 0.730 ;
      RECT 2.330 0.530 2.620 0.730 ;
      RECT 1.355 0.940 9.205 1.140 ;
      RECT 8.960 0.940 9.250 1.140 ;
      RECT 1.310 0.940 1.600 1.140 ;
  END
END sabl_xor2n_1

END LIBRARY
