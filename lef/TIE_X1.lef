VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TIE_X1
  CLASS CORE ;
  FOREIGN TIE_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.84 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0630 ;
    ANTENNADIFFAREA 0.1113 ;
    PORT
      LAYER li1 ;
        RECT 0.835 3.335 1.005 3.665 ;
        RECT 0.145 3.415 0.64 3.585 ;
        RECT 0.145 3.415 1.005 3.585 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0630 ;
    ANTENNADIFFAREA 0.1113 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.415 0.775 0.745 ;
        RECT 0.605 0.495 1.3 0.665 ;
        RECT 0.97 0.495 1.3 0.665 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.265 3.335 1.435 3.665 ;
        RECT 1.265 3.56 1.435 4.08 ;
        RECT 0 3.995 1.84 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 1.84 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 1.84 0.085 ;
        RECT 0.175 0 0.345 0.5 ;
        RECT 0.175 0.415 0.345 0.745 ;
      LAYER met1 ;
        RECT 0 -0.24 1.84 0.24 ;
    END
  END VSS
END TIE_X1

END LIBRARY
