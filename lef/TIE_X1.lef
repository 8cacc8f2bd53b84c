VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TIE_X1
  CLASS CORE ;
  FOREIGN TIE_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.3 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.31 3.335 1.48 3.665 ;
        RECT 0.525 3.415 0.855 3.585 ;
        RECT 0.525 3.415 1.48 3.585 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.82 0.415 0.99 0.745 ;
        RECT 0.82 0.495 1.775 0.665 ;
        RECT 1.445 0.495 1.775 0.665 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.74 3.335 1.91 3.665 ;
        RECT 1.74 3.56 1.91 4.08 ;
        RECT 0 3.995 2.3 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 2.3 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 2.3 0.085 ;
        RECT 0.39 0 0.56 0.5 ;
        RECT 0.39 0.415 0.56 0.745 ;
      LAYER met1 ;
        RECT 0 -0.24 2.3 0.24 ;
    END
  END VSS
END TIE_X1

END LIBRARY
