MACRO dp_bad
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  OBS
    LAYER met1 ;
      WIDTH 0.14 ;
      PATH 0.5 0.5 2.5 0.5 ;
  END
END dp_bad
