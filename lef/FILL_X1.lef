VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO FILL_X1
  CLASS CORE SPACER ;
  FOREIGN FILL_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 3.995 0.46 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 0.46 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 0.46 0.085 ;
      LAYER met1 ;
        RECT 0 -0.24 0.46 0.24 ;
    END
  END VSS
END FILL_X1

END LIBRARY
