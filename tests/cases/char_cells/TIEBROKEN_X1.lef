VERSION 5.8 ;
MACRO TIEBROKEN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 4.620 ;
END TIEBROKEN_X1
END LIBRARY
