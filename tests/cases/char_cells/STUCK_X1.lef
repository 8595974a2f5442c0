VERSION 5.8 ;
MACRO STUCK_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 4.620 ;
END STUCK_X1
END LIBRARY
