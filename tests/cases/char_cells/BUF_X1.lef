VERSION 5.8 ;
MACRO BUF_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 4.620 ;
END BUF_X1
END LIBRARY
