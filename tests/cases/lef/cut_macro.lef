VERSION 5.7 ;
MACRO dp_cut
  CLASS BLOCK ;
  FOREIGN dp_cut ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
