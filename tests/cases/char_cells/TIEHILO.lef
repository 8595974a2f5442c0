VERSION 5.8 ;
MACRO TIEHILO
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 4.620 ;
END TIEHILO
END LIBRARY
