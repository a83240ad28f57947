MACRO dp_bad
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
END dp_bad
MACRO dp_bad
  CLASS BLOCK ;
  SIZE 0.920 BY 2.720 ;
END dp_bad
