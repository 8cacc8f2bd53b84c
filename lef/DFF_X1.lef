VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DFF_X1
  CLASS CORE ;
  FOREIGN DFF_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.58 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.565 0.9 3.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.45 2.615 1.68 ;
        RECT 2.365 1.17 2.695 1.68 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3392 ;
    PORT
      LAYER li1 ;
        RECT 10.235 0.455 10.435 0.785 ;
        RECT 10.235 0.455 10.435 3.655 ;
        RECT 10.235 2.985 10.435 3.655 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 9.805 2.985 9.975 3.655 ;
        RECT 0.815 3.335 0.985 3.665 ;
        RECT 2.46 3.335 2.63 3.665 ;
        RECT 5.09 3.335 5.26 3.665 ;
        RECT 8.3 3.335 8.47 3.665 ;
        RECT 0.815 3.56 0.985 4.08 ;
        RECT 2.46 3.56 2.63 4.08 ;
        RECT 5.09 3.56 5.26 4.08 ;
        RECT 8.3 3.56 8.47 4.08 ;
        RECT 9.805 3.56 9.975 4.08 ;
        RECT 0 3.995 10.58 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 10.58 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 10.58 0.085 ;
        RECT 0.815 0 0.985 0.5 ;
        RECT 2 0 2.17 0.5 ;
        RECT 5.195 0 5.365 0.5 ;
        RECT 8.365 0 8.535 0.5 ;
        RECT 9.805 0 9.975 0.5 ;
        RECT 0.815 0.415 0.985 0.745 ;
        RECT 2 0.415 2.17 0.745 ;
        RECT 5.195 0.415 5.365 0.745 ;
        RECT 8.365 0.415 8.535 0.745 ;
        RECT 9.805 0.455 9.975 0.785 ;
      LAYER met1 ;
        RECT 0 -0.24 10.58 0.24 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.265 0.415 0.435 0.745 ;
      RECT 0.265 0.415 0.435 3.665 ;
      RECT 1.365 0.415 1.535 0.745 ;
      RECT 1.365 0.415 1.535 3.665 ;
      RECT 2.89 0.415 3.06 0.745 ;
      RECT 2.89 0.415 3.06 3.665 ;
      RECT 3.57 0.415 3.74 0.745 ;
      RECT 3.57 0.415 3.74 3.665 ;
      RECT 6.105 0.415 6.275 0.745 ;
      RECT 6.105 0.415 6.275 3.665 ;
      RECT 7.205 0.415 7.375 0.745 ;
      RECT 7.205 0.415 7.375 3.665 ;
      RECT 8.98 0.415 9.15 0.745 ;
      RECT 8.98 0.415 9.15 3.665 ;
      RECT 5.695 0.465 5.935 1.68 ;
      RECT 8.025 0.465 8.195 1.68 ;
      RECT 0.9 0.93 1.07 1.92 ;
      RECT 3.23 0.93 3.4 1.92 ;
      RECT 4.33 0.93 4.5 1.92 ;
      RECT 6.865 0.93 7.035 1.92 ;
      RECT 7.545 0.93 7.715 1.92 ;
      RECT 8.025 0.93 8.195 1.92 ;
      RECT 5.455 1.17 5.785 1.68 ;
      RECT 8.98 1.455 9.835 1.965 ;
      RECT 9.505 1.455 9.835 1.965 ;
      RECT 3.23 2.565 3.4 3.135 ;
      RECT 3.91 2.565 4.08 3.135 ;
      RECT 4.75 2.565 4.92 3.135 ;
      RECT 6.445 2.565 6.615 3.135 ;
      RECT 7.545 2.565 7.715 3.135 ;
      RECT 8.64 2.565 8.81 3.135 ;
      RECT 4.75 3.055 4.92 3.615 ;
      RECT 8.64 3.055 8.81 3.615 ;
      RECT 0.265 3.335 0.435 3.665 ;
      RECT 1.365 3.335 1.535 3.665 ;
      RECT 2.89 3.335 3.06 3.665 ;
      RECT 3.57 3.335 3.74 3.665 ;
      RECT 6.105 3.335 6.275 3.665 ;
      RECT 7.205 3.335 7.375 3.665 ;
      RECT 8.98 3.335 9.15 3.665 ;
    LAYER met1 ;
      RECT 3.51 0.465 3.8 0.695 ;
      RECT 3.51 0.465 5.925 0.695 ;
      RECT 5.635 0.465 5.925 0.695 ;
      RECT 7.965 0.465 8.255 0.695 ;
      RECT 7.965 0.465 9.21 0.695 ;
      RECT 8.92 0.465 9.21 0.695 ;
      RECT 0.205 1.31 0.495 1.54 ;
      RECT 0.205 1.31 7.095 1.54 ;
      RECT 0.84 1.31 1.13 1.54 ;
      RECT 3.17 1.31 3.46 1.54 ;
      RECT 4.27 1.31 4.56 1.54 ;
      RECT 6.805 1.31 7.095 1.54 ;
      RECT 7.095 1.31 7.775 1.54 ;
      RECT 7.485 1.31 7.775 1.54 ;
      RECT 1.305 2.855 1.595 3.085 ;
      RECT 1.305 2.855 6.675 3.085 ;
      RECT 3.17 2.855 3.46 3.085 ;
      RECT 3.85 2.855 4.14 3.085 ;
      RECT 6.385 2.855 6.675 3.085 ;
      RECT 6.675 2.855 7.775 3.085 ;
      RECT 7.485 2.855 7.775 3.085 ;
      RECT 4.69 3.385 4.98 3.615 ;
      RECT 4.69 3.385 6.335 3.615 ;
      RECT 6.045 3.385 6.335 3.615 ;
      RECT 7.145 3.385 7.435 3.615 ;
      RECT 7.145 3.385 8.87 3.615 ;
      RECT 8.58 3.385 8.87 3.615 ;
  END
END DFF_X1

END LIBRARY
