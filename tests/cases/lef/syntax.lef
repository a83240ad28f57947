VERSION 5.7 ;
BUSBITCHARS "[]" ;
PROPERTYDEFINITIONS
  MACRO note STRING ;
END PROPERTYDEFINITIONS

LAYER met1
  TYPE ROUTING ;
  PROPERTY LEF58_TYPE "TYPE ROUTING ;" ;
  EDGECAPACITANCE 40.697E-6 ;
  PITCH 0.34 ;
END met1

MACRO dp_syntax   # the name, then a comment
  CLASS CORE ;
  FOREIGN dp_syntax 0 0 N ;
  ORIGIN -0.46 -0.0025;
  SIZE 0.92 BY 2.72;# glued and commented
  SYMMETRY X Y R90 ;
  SITE unithd ;
  SITE unithd 0 0 N DO 2 BY 1 STEP 0.46 0 ;
  PROPERTY note "a ; inside # quotes" ;
  PIN A
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNAPARTIALMETALAREA 0.5 LAYER met1 ;
    ANTENNAMODEL OXIDE1 ;
    PORT
      CLASS CORE ;
      LAYER met1 ;
        RECT -0.14 -0.07 0.14 0.07 ;
      VIA 0.1 0.2 M1M2_PR ;
    END
  END A
  OBS
    LAYER met1 SPACING 0.14 ;
      RECT 0.4 0.3 0.2 0.1 ;    # corners written the other way round
  END
END dp_syntax
END LIBRARY
whatever follows is not read "
