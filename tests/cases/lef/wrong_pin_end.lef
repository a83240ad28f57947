MACRO dp_bad
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 3.310 0.835 3.590 1.205 ;
    END
  END B
END dp_bad
