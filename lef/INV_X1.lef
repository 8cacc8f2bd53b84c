VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_X1
  CLASS CORE ;
  FOREIGN INV_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1920 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.455 0.675 1.965 ;
        RECT 0.345 1.455 0.675 1.965 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3392 ;
    PORT
      LAYER li1 ;
        RECT 0.855 0.455 1.025 0.785 ;
        RECT 0.855 0.455 1.235 3.655 ;
        RECT 0.855 2.985 1.025 3.655 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.425 2.985 0.595 3.655 ;
        RECT 0.425 3.56 0.595 4.08 ;
        RECT 0 3.995 1.38 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 1.38 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 1.38 0.085 ;
        RECT 0.425 0 0.595 0.5 ;
        RECT 0.425 0.455 0.595 0.785 ;
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
  END VSS
END INV_X1

END LIBRARY
