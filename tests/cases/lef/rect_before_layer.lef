MACRO dp_bad
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  OBS
      RECT 0.000 1.360 7.820 2.720 ;
  END
END dp_bad
