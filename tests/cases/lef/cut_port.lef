VERSION 5.7 ;
MACRO dp_cut
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.310 0.835
