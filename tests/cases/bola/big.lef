VERSION 5.8 ;
MACRO big
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 450 BY 450 ;
END big
END LIBRARY
