MACRO dp_bad
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  OBS
    LAYER met1 ;
      RECT 0.1 0.2 abc 0.4 ;
  END
END dp_bad
