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
        RECT 0.605 2.565 0.815 3.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 2.14 0.45 2.62 1.68 ;
        RECT 2.165 1.17 2.495 1.68 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3392 ;
    PORT
      LAYER li1 ;
        RECT 9.775 0.455 9.975 0.785 ;
        RECT 9.775 0.455 9.975 3.655 ;
        RECT 9.775 2.985 9.975 3.655 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 9.345 2.985 9.515 3.655 ;
        RECT 0.73 3.335 0.9 3.665 ;
        RECT 2.31 3.335 2.48 3.665 ;
        RECT 4.99 3.335 5.16 3.665 ;
        RECT 8.14 3.335 8.31 3.665 ;
        RECT 0.73 3.56 0.9 4.08 ;
        RECT 2.31 3.56 2.48 4.08 ;
        RECT 4.99 3.56 5.16 4.08 ;
        RECT 8.14 3.56 8.31 4.08 ;
        RECT 9.345 3.56 9.515 4.08 ;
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
        RECT 0.73 0 0.9 0.5 ;
        RECT 1.8 0 1.97 0.5 ;
        RECT 5.095 0 5.265 0.5 ;
        RECT 8.265 0 8.435 0.5 ;
        RECT 9.345 0 9.515 0.5 ;
        RECT 0.73 0.415 0.9 0.745 ;
        RECT 1.8 0.415 1.97 0.745 ;
        RECT 5.095 0.415 5.265 0.745 ;
        RECT 8.265 0.415 8.435 0.745 ;
        RECT 9.345 0.455 9.515 0.785 ;
      LAYER met1 ;
        RECT 0 -0.24 10.12 0.24 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.18 0.415 0.35 0.745 ;
      RECT 0.18 0.415 0.35 3.665 ;
      RECT 1.28 0.415 1.45 0.745 ;
      RECT 1.28 0.415 1.45 3.665 ;
      RECT 2.79 0.415 2.96 0.745 ;
      RECT 2.79 0.415 2.96 3.665 ;
      RECT 3.47 0.415 3.64 0.745 ;
      RECT 3.47 0.415 3.64 3.665 ;
      RECT 6.005 0.415 6.175 0.745 ;
      RECT 6.005 0.415 6.175 3.665 ;
      RECT 7.105 0.415 7.275 0.745 ;
      RECT 7.105 0.415 7.275 3.665 ;
      RECT 8.82 0.415 8.99 0.745 ;
      RECT 8.82 0.415 8.99 3.665 ;
      RECT 5.595 0.465 5.835 1.68 ;
      RECT 7.925 0.465 8.095 1.68 ;
      RECT 0.815 0.93 0.985 1.92 ;
      RECT 3.13 0.93 3.3 1.92 ;
      RECT 4.23 0.93 4.4 1.92 ;
      RECT 6.765 0.93 6.935 1.92 ;
      RECT 7.445 0.93 7.615 1.92 ;
      RECT 7.925 0.93 8.095 1.92 ;
      RECT 5.355 1.17 5.685 1.68 ;
      RECT 8.82 1.455 9.52 1.965 ;
      RECT 9.19 1.455 9.52 1.965 ;
      RECT 3.13 2.565 3.3 3.135 ;
      RECT 3.81 2.565 3.98 3.135 ;
      RECT 4.65 2.565 4.82 3.135 ;
      RECT 6.345 2.565 6.515 3.135 ;
      RECT 7.445 2.565 7.615 3.135 ;
      RECT 8.48 2.565 8.65 3.135 ;
      RECT 4.65 3.055 4.82 3.615 ;
      RECT 8.48 3.055 8.65 3.615 ;
      RECT 0.18 3.335 0.35 3.665 ;
      RECT 1.28 3.335 1.45 3.665 ;
      RECT 2.79 3.335 2.96 3.665 ;
      RECT 3.47 3.335 3.64 3.665 ;
      RECT 6.005 3.335 6.175 3.665 ;
      RECT 7.105 3.335 7.275 3.665 ;
      RECT 8.82 3.335 8.99 3.665 ;
    LAYER met1 ;
      RECT 3.41 0.465 3.7 0.695 ;
      RECT 3.41 0.465 5.825 0.695 ;
      RECT 5.535 0.465 5.825 0.695 ;
      RECT 7.865 0.465 8.155 0.695 ;
      RECT 7.865 0.465 9.05 0.695 ;
      RECT 8.76 0.465 9.05 0.695 ;
      RECT 0.12 1.31 0.41 1.54 ;
      RECT 0.12 1.31 6.995 1.54 ;
      RECT 0.755 1.31 1.045 1.54 ;
      RECT 3.07 1.31 3.36 1.54 ;
      RECT 4.17 1.31 4.46 1.54 ;
      RECT 6.705 1.31 6.995 1.54 ;
      RECT 6.995 1.31 7.675 1.54 ;
      RECT 7.385 1.31 7.675 1.54 ;
      RECT 1.22 2.855 1.51 3.085 ;
      RECT 1.22 2.855 6.575 3.085 ;
      RECT 3.07 2.855 3.36 3.085 ;
      RECT 3.75 2.855 4.04 3.085 ;
      RECT 6.285 2.855 6.575 3.085 ;
      RECT 6.575 2.855 7.675 3.085 ;
      RECT 7.385 2.855 7.675 3.085 ;
      RECT 4.59 3.385 4.88 3.615 ;
      RECT 4.59 3.385 6.235 3.615 ;
      RECT 5.945 3.385 6.235 3.615 ;
      RECT 7.045 3.385 7.335 3.615 ;
      RECT 7.045 3.385 8.71 3.615 ;
      RECT 8.42 3.385 8.71 3.615 ;
  END
END DFF_X1

END LIBRARY
