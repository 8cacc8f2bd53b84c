VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DFF_X1
  CLASS CORE ;
  FOREIGN DFF_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.74 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1403 ;
    PORT
      LAYER li1 ;
        RECT 0.59 2.565 0.775 3.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.45 1.235 1.92 ;
        RECT 1.025 0.93 1.235 1.92 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3445 ;
    PORT
      LAYER li1 ;
        RECT 7.05 0.415 7.22 3.665 ;
        RECT 7.05 0.46 7.22 0.79 ;
        RECT 6.88 1.455 7.22 2.355 ;
        RECT 7.05 2.98 7.22 3.65 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 3.24 2.98 3.41 3.65 ;
        RECT 7.72 2.98 7.89 3.65 ;
        RECT 0.715 3.335 0.885 3.665 ;
        RECT 3.24 3.335 3.41 3.665 ;
        RECT 6.1 3.335 6.27 3.665 ;
        RECT 0.715 3.56 0.885 4.08 ;
        RECT 3.24 3.56 3.41 4.08 ;
        RECT 6.1 3.56 6.27 4.08 ;
        RECT 7.72 3.56 7.89 4.08 ;
        RECT 0 3.995 8.74 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 8.74 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 8.74 0.085 ;
        RECT 0.685 0 0.855 0.5 ;
        RECT 3.18 0 3.35 0.5 ;
        RECT 6.1 0 6.27 0.5 ;
        RECT 7.72 0 7.89 0.5 ;
        RECT 0.685 0.415 0.855 0.745 ;
        RECT 3.18 0.415 3.35 0.745 ;
        RECT 6.1 0.415 6.27 0.745 ;
        RECT 7.72 0.415 7.89 0.745 ;
        RECT 0.685 0.46 0.855 0.79 ;
        RECT 7.72 0.46 7.89 0.79 ;
      LAYER met1 ;
        RECT 0 -0.24 8.74 0.24 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.195 0.415 0.365 3.665 ;
      RECT 1.845 0.415 2.015 0.745 ;
      RECT 1.845 0.415 2.015 3.665 ;
      RECT 3.86 0.415 4.03 0.745 ;
      RECT 3.86 0.415 4.03 3.665 ;
      RECT 4.88 0.415 5.05 0.745 ;
      RECT 4.88 0.415 5.05 3.665 ;
      RECT 6.53 0.415 6.7 0.745 ;
      RECT 6.53 0.415 6.7 3.665 ;
      RECT 8.395 0.415 8.565 0.745 ;
      RECT 8.395 0.415 8.565 3.665 ;
      RECT 0.195 0.46 0.365 0.79 ;
      RECT 3.52 0.465 3.69 1.92 ;
      RECT 1.505 0.93 1.675 1.92 ;
      RECT 2.525 0.93 2.695 1.92 ;
      RECT 2.525 0.93 2.695 3.055 ;
      RECT 3.025 0.93 3.195 1.92 ;
      RECT 3.52 0.93 3.69 1.92 ;
      RECT 4.2 0.93 4.37 1.92 ;
      RECT 4.2 0.93 4.37 3.055 ;
      RECT 5.55 0.93 6.055 1.92 ;
      RECT 2.185 1.17 2.355 3.135 ;
      RECT 2.865 1.17 3.195 1.68 ;
      RECT 2.865 1.17 3.035 3.615 ;
      RECT 4.54 1.17 4.71 3.135 ;
      RECT 7.43 1.215 7.6 2.205 ;
      RECT 7.885 1.215 8.08 2.205 ;
      RECT 1.505 2.565 1.675 3.135 ;
      RECT 2.185 2.565 2.355 3.135 ;
      RECT 4.54 2.565 4.71 3.135 ;
      RECT 5.22 2.565 5.39 3.135 ;
      RECT 5.22 2.565 5.39 3.615 ;
      RECT 5.885 2.565 6.055 3.135 ;
      RECT 3.86 2.98 4.03 3.65 ;
      RECT 8.395 2.98 8.565 3.65 ;
      RECT 0.195 3.335 0.365 3.665 ;
      RECT 1.845 3.335 2.015 3.665 ;
      RECT 3.86 3.335 4.03 3.665 ;
      RECT 4.88 3.335 5.05 3.665 ;
      RECT 6.53 3.335 6.7 3.665 ;
    LAYER met1 ;
      RECT 1.785 0.465 2.075 0.695 ;
      RECT 1.785 0.465 3.75 0.695 ;
      RECT 3.46 0.465 3.75 0.695 ;
      RECT 4.82 0.465 5.11 0.695 ;
      RECT 4.82 0.465 8.115 0.695 ;
      RECT 7.855 0.465 8.085 2.055 ;
      RECT 0.135 1.31 0.425 1.54 ;
      RECT 0.135 1.31 4.77 1.54 ;
      RECT 1.445 1.31 1.735 1.54 ;
      RECT 2.125 1.31 2.415 1.54 ;
      RECT 4.48 1.31 4.77 1.54 ;
      RECT 4.48 1.31 5.78 1.54 ;
      RECT 5.49 1.31 5.78 1.54 ;
      RECT 7.37 1.365 7.66 2.055 ;
      RECT 7.4 1.365 7.63 3.615 ;
      RECT 7.825 1.365 8.115 2.055 ;
      RECT 1.445 2.855 1.735 3.085 ;
      RECT 1.445 2.855 5.15 3.085 ;
      RECT 2.465 2.855 2.755 3.085 ;
      RECT 4.14 2.855 4.43 3.085 ;
      RECT 5.01 2.855 6.76 3.085 ;
      RECT 5.825 2.855 6.115 3.085 ;
      RECT 6.47 2.855 6.76 3.085 ;
      RECT 2.805 3.385 3.095 3.615 ;
      RECT 2.805 3.385 4.09 3.615 ;
      RECT 3.8 3.385 4.09 3.615 ;
      RECT 5.16 3.385 5.45 3.615 ;
      RECT 5.16 3.385 8.625 3.615 ;
      RECT 8.335 3.385 8.625 3.615 ;
  END
END DFF_X1

END LIBRARY
