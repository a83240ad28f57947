MACRO dp_bad
  CLASS BLOCK ;
  SOURCE USER ;
  SIZE 7.820 BY 2.720 ;
END dp_bad
