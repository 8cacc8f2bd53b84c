VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TAP_X1
  CLASS CORE WELLTAP ;
  FOREIGN TAP_X1 0 0 ;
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
        RECT 0.145 3.145 0.315 3.475 ;
        RECT 0.145 3.26 0.315 4.08 ;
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
        RECT 0.145 0 0.315 0.5 ;
        RECT 0.145 0.47 0.315 0.8 ;
      LAYER met1 ;
        RECT 0 -0.24 0.46 0.24 ;
    END
  END VSS
END TAP_X1

END LIBRARY
