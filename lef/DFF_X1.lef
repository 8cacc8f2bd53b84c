VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DFF_X1
  CLASS CORE ;
  FOREIGN DFF_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.12 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 9.22 2.565 9.515 3.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.17 0.87 1.68 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3392 ;
    PORT
      LAYER li1 ;
        RECT 7.965 0.455 8.215 0.785 ;
        RECT 7.965 0.455 8.215 3.655 ;
        RECT 7.965 2.985 8.215 3.655 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 7.615 2.985 7.785 3.655 ;
        RECT 0.635 3.335 0.805 3.665 ;
        RECT 3.265 3.335 3.435 3.665 ;
        RECT 6.415 3.335 6.585 3.665 ;
        RECT 9.135 3.335 9.305 3.665 ;
        RECT 0.635 3.56 0.805 4.08 ;
        RECT 3.265 3.56 3.435 4.08 ;
        RECT 6.415 3.56 6.585 4.08 ;
        RECT 7.615 3.56 7.785 4.08 ;
        RECT 9.135 3.56 9.305 4.08 ;
        RECT 0 3.995 10.12 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 10.12 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 10.12 0.085 ;
        RECT 0.175 0 0.345 0.5 ;
        RECT 3.37 0 3.54 0.5 ;
        RECT 6.54 0 6.71 0.5 ;
        RECT 7.615 0 7.785 0.5 ;
        RECT 9.135 0 9.305 0.5 ;
        RECT 0.175 0.415 0.345 0.745 ;
        RECT 3.37 0.415 3.54 0.745 ;
        RECT 6.54 0.415 6.71 0.745 ;
        RECT 9.135 0.415 9.305 0.745 ;
        RECT 7.615 0.455 7.785 0.785 ;
      LAYER met1 ;
        RECT 0 -0.24 10.12 0.24 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.065 0.415 1.235 0.745 ;
      RECT 1.065 0.415 1.235 3.665 ;
      RECT 1.745 0.415 1.915 0.745 ;
      RECT 1.745 0.415 1.915 3.665 ;
      RECT 4.28 0.415 4.45 0.745 ;
      RECT 4.28 0.415 4.45 3.665 ;
      RECT 5.38 0.415 5.55 0.745 ;
      RECT 5.38 0.415 5.55 3.665 ;
      RECT 7.095 0.415 7.265 0.745 ;
      RECT 7.095 0.415 7.265 3.665 ;
      RECT 8.585 0.415 8.755 0.745 ;
      RECT 8.585 0.415 8.755 3.665 ;
      RECT 9.685 0.415 9.855 0.745 ;
      RECT 9.685 0.415 9.855 3.665 ;
      RECT 3.87 0.465 4.11 1.68 ;
      RECT 6.2 0.465 6.37 1.68 ;
      RECT 1.405 0.93 1.575 1.92 ;
      RECT 2.505 0.93 2.675 1.92 ;
      RECT 5.04 0.93 5.21 1.92 ;
      RECT 5.72 0.93 5.89 1.92 ;
      RECT 6.2 0.93 6.37 1.92 ;
      RECT 9.05 0.93 9.22 1.92 ;
      RECT 3.63 1.17 3.96 1.68 ;
      RECT 7.095 1.455 7.78 1.965 ;
      RECT 7.45 1.455 7.78 1.965 ;
      RECT 1.405 2.565 1.575 3.135 ;
      RECT 2.085 2.565 2.255 3.135 ;
      RECT 2.925 2.565 3.095 3.135 ;
      RECT 4.62 2.565 4.79 3.135 ;
      RECT 5.75 2.565 5.92 3.135 ;
      RECT 6.755 2.565 6.925 3.135 ;
      RECT 2.925 3.055 3.095 3.615 ;
      RECT 6.755 3.055 6.925 3.615 ;
      RECT 1.065 3.335 1.235 3.665 ;
      RECT 1.745 3.335 1.915 3.665 ;
      RECT 4.28 3.335 4.45 3.665 ;
      RECT 5.38 3.335 5.55 3.665 ;
      RECT 7.095 3.335 7.265 3.665 ;
      RECT 8.585 3.335 8.755 3.665 ;
      RECT 9.685 3.335 9.855 3.665 ;
    LAYER met1 ;
      RECT 1.685 0.465 1.975 0.695 ;
      RECT 1.685 0.465 4.1 0.695 ;
      RECT 3.81 0.465 4.1 0.695 ;
      RECT 6.14 0.465 6.43 0.695 ;
      RECT 6.14 0.465 7.325 0.695 ;
      RECT 7.035 0.465 7.325 0.695 ;
      RECT 1.345 1.31 1.635 1.54 ;
      RECT 1.345 1.31 9.915 1.54 ;
      RECT 2.445 1.31 2.735 1.54 ;
      RECT 4.98 1.31 5.27 1.54 ;
      RECT 5.66 1.31 5.95 1.54 ;
      RECT 8.99 1.31 9.28 1.54 ;
      RECT 9.625 1.31 9.915 1.54 ;
      RECT 1.345 2.855 1.635 3.085 ;
      RECT 1.345 2.855 8.815 3.085 ;
      RECT 2.025 2.855 2.315 3.085 ;
      RECT 4.56 2.855 4.85 3.085 ;
      RECT 5.69 2.855 5.98 3.085 ;
      RECT 8.525 2.855 8.815 3.085 ;
      RECT 2.865 3.385 3.155 3.615 ;
      RECT 2.865 3.385 4.51 3.615 ;
      RECT 4.22 3.385 4.51 3.615 ;
      RECT 5.32 3.385 5.61 3.615 ;
      RECT 5.32 3.385 6.985 3.615 ;
      RECT 6.695 3.385 6.985 3.615 ;
  END
END DFF_X1

END LIBRARY
