VERSION 5.8 ;
MACRO NOSIZE_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
END NOSIZE_X1
END LIBRARY
