MACRO dp_and2
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
END dp_and3
