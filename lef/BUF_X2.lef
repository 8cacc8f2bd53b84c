VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BUF_X2
  CLASS CORE ;
  FOREIGN BUF_X2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.3 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1920 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.215 0.325 2.205 ;
        RECT 0.145 1.455 0.325 1.965 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3776 ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.455 1.465 0.785 ;
        RECT 1.365 0.455 1.535 3.655 ;
        RECT 1.365 1.095 1.695 2.595 ;
        RECT 1.295 2.985 1.465 3.655 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.84 2.985 1.01 3.655 ;
        RECT 1.725 2.985 1.895 3.655 ;
        RECT 0.84 3.56 1.01 4.08 ;
        RECT 1.725 3.56 1.895 4.08 ;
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
        RECT 0.84 0 1.01 0.5 ;
        RECT 1.725 0 1.895 0.5 ;
        RECT 0.84 0.455 1.01 0.785 ;
        RECT 1.725 0.455 1.895 0.785 ;
      LAYER met1 ;
        RECT 0 -0.24 2.3 0.24 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.39 0.455 0.56 0.785 ;
      RECT 0.495 0.455 0.665 3.655 ;
      RECT 1.025 1.215 1.195 2.205 ;
      RECT 0.495 1.455 1.195 1.965 ;
      RECT 0.39 2.985 0.56 3.655 ;
  END
END BUF_X2

END LIBRARY
