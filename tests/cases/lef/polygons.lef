MACRO dp_polygons
  CLASS BLOCK ;
  SIZE 1.000 BY 1.000 ;
  OBS
    LAYER met1 ;
      POLYGON 0 0 0.4 0 0.4 0.2 0.2 0.2 0.2 0.4 0 0.4 ;
      POLYGON 0 0.4 0.2 0.4 0.2 0.2 0.4 0.2 0.4 0 0 0 ;
      POLYGON 0 0 0.6 0 0.6 0.4 0.4 0.4 0.4 0.2 0.2 0.2 0.2 0.4 0 0.4 ;
      POLYGON 0 0 0.4 0 0.4 0.2 0.2 0.4 ;
    LAYER met2 ;
      POLYGON MASK 2 0.1 -0.1 0.3 -0.1 0.3 0.3 0.2 0.3 0.2 0.1 0.1 0.1 ;
  END
END dp_polygons
