MACRO dp_bad
  CLASS BLOCK ;
  SIZE 1.000 BY 1.000 ;
  OBS
    LAYER met2 ;
      POLYGON 0.1 0.1 0.3 0.1 0.3 0.3 ;
  END
END dp_bad
