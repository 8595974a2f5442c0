# XOR2_X1 as layout/lef.py writes it, with a Metal1 obstruction over the whole of pin A added
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO XOR2_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN XOR2_X1 0 0 ;
  SIZE 4.320 BY 4.620 ;
  SYMMETRY X Y ;
  SITE CoreSite11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 1.600 3.200 1.760 ;
        RECT 2.930 1.760 3.200 2.020 ;
        RECT 3.040 2.020 3.200 2.180 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.520 1.600 3.680 1.760 ;
        RECT 3.440 1.760 3.680 2.020 ;
        RECT 3.520 2.020 3.680 2.180 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.590 0.835 2.750 2.020 ;
        RECT 2.080 2.020 2.750 2.180 ;
        RECT 2.080 2.180 2.240 3.765 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 2.570 0.080 4.400 ;
        RECT 4.240 2.570 4.400 4.400 ;
        RECT 0.550 3.110 0.710 4.400 ;
        RECT 3.100 3.165 3.260 4.400 ;
        RECT -0.080 4.400 4.400 4.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 -0.220 4.400 0.220 ;
        RECT -0.080 0.220 0.080 1.570 ;
        RECT 0.550 0.220 0.710 1.150 ;
        RECT 1.825 0.220 1.985 1.095 ;
        RECT 3.610 0.220 3.770 1.150 ;
        RECT 4.240 0.220 4.400 1.570 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.930 1.600 3.200 2.180 ;
      RECT 1.060 0.835 1.220 1.600 ;
      RECT 1.710 1.550 1.870 1.600 ;
      RECT 1.060 1.600 1.870 1.760 ;
      RECT 1.570 1.760 1.870 1.810 ;
      RECT 1.570 1.810 1.730 4.050 ;
      RECT 2.590 2.770 3.770 2.930 ;
      RECT 2.590 2.930 2.750 3.765 ;
      RECT 3.610 2.930 3.770 4.050 ;
  END
END XOR2_X1

END LIBRARY
