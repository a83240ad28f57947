MACRO dp_bad
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 3.310 0.835 3.590 1.205 ;
    END
  END A
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 1.930 0.835 2.210 1.205 ;
    END
  END A
END dp_bad
