VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DFF_X1
  CLASS CORE ;
  FOREIGN DFF_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.04 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.805 2.805 10.32 3.055 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.17 0.9 1.68 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.885 0.455 9.055 0.785 ;
        RECT 8.885 0.455 9.055 3.655 ;
        RECT 8.885 2.985 9.055 3.655 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 8.455 2.985 8.625 3.655 ;
        RECT 0.665 3.335 0.835 3.665 ;
        RECT 3.595 3.335 3.765 3.665 ;
        RECT 7.175 3.335 7.345 3.665 ;
        RECT 9.97 3.335 10.14 3.665 ;
        RECT 0.665 3.56 0.835 4.08 ;
        RECT 3.595 3.56 3.765 4.08 ;
        RECT 7.175 3.56 7.345 4.08 ;
        RECT 8.455 3.56 8.625 4.08 ;
        RECT 9.97 3.56 10.14 4.08 ;
        RECT 0 3.995 11.04 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 11.04 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 11.04 0.085 ;
        RECT 0.205 0 0.375 0.5 ;
        RECT 3.7 0 3.87 0.5 ;
        RECT 7.3 0 7.47 0.5 ;
        RECT 8.455 0 8.625 0.5 ;
        RECT 9.97 0 10.14 0.5 ;
        RECT 0.205 0.415 0.375 0.745 ;
        RECT 3.7 0.415 3.87 0.745 ;
        RECT 7.3 0.415 7.47 0.745 ;
        RECT 9.97 0.415 10.14 0.745 ;
        RECT 8.455 0.455 8.625 0.785 ;
      LAYER met1 ;
        RECT 0 -0.24 11.04 0.24 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.095 0.415 1.265 0.745 ;
      RECT 1.095 0.415 1.265 3.665 ;
      RECT 1.935 0.415 2.105 0.745 ;
      RECT 1.935 0.415 2.105 3.665 ;
      RECT 4.61 0.415 4.78 0.745 ;
      RECT 4.61 0.415 4.78 3.665 ;
      RECT 5.9 0.415 6.07 0.745 ;
      RECT 5.9 0.415 6.07 3.665 ;
      RECT 7.935 0.415 8.105 0.745 ;
      RECT 7.935 0.415 8.105 3.665 ;
      RECT 9.405 0.415 9.575 0.745 ;
      RECT 9.405 0.415 9.575 3.665 ;
      RECT 10.535 0.415 10.705 0.745 ;
      RECT 10.535 0.415 10.705 3.665 ;
      RECT 4.2 0.465 4.44 1.68 ;
      RECT 6.96 0.465 7.13 1.68 ;
      RECT 1.435 1.17 1.765 1.68 ;
      RECT 2.725 1.17 3.055 1.68 ;
      RECT 3.96 1.17 4.29 1.68 ;
      RECT 5.4 1.17 5.73 1.68 ;
      RECT 6.24 1.17 6.57 1.68 ;
      RECT 6.88 1.17 7.21 1.68 ;
      RECT 9.79 1.17 10.12 1.68 ;
      RECT 7.935 1.455 8.635 1.965 ;
      RECT 8.305 1.455 8.635 1.965 ;
      RECT 1.435 2.805 1.765 3.055 ;
      RECT 2.275 2.805 2.605 3.055 ;
      RECT 3.175 2.805 3.505 3.055 ;
      RECT 4.95 2.805 5.28 3.055 ;
      RECT 6.335 2.805 6.665 3.055 ;
      RECT 7.435 2.805 7.765 3.055 ;
      RECT 3.255 3.055 3.425 3.615 ;
      RECT 7.515 3.055 7.685 3.615 ;
      RECT 1.095 3.335 1.265 3.665 ;
      RECT 1.935 3.335 2.105 3.665 ;
      RECT 4.61 3.335 4.78 3.665 ;
      RECT 5.9 3.335 6.07 3.665 ;
      RECT 7.935 3.335 8.105 3.665 ;
      RECT 9.405 3.335 9.575 3.665 ;
      RECT 10.535 3.335 10.705 3.665 ;
    LAYER met1 ;
      RECT 1.875 0.465 2.165 0.695 ;
      RECT 1.875 0.465 4.43 0.695 ;
      RECT 4.14 0.465 4.43 0.695 ;
      RECT 6.9 0.465 7.19 0.695 ;
      RECT 6.9 0.465 8.165 0.695 ;
      RECT 7.875 0.465 8.165 0.695 ;
      RECT 1.535 1.08 1.825 1.77 ;
      RECT 1.535 1.08 10.765 1.77 ;
      RECT 2.745 1.08 3.035 1.77 ;
      RECT 5.42 1.08 5.71 1.77 ;
      RECT 6.26 1.08 6.55 1.77 ;
      RECT 9.81 1.08 10.1 1.77 ;
      RECT 10.475 1.08 10.765 1.77 ;
      RECT 1.535 2.715 1.825 3.085 ;
      RECT 1.535 2.715 9.635 3.085 ;
      RECT 2.295 2.715 2.585 3.085 ;
      RECT 4.97 2.715 5.26 3.085 ;
      RECT 6.355 2.715 6.645 3.085 ;
      RECT 9.345 2.715 9.635 3.085 ;
      RECT 3.195 3.385 3.485 3.615 ;
      RECT 3.195 3.385 4.84 3.615 ;
      RECT 4.55 3.385 4.84 3.615 ;
      RECT 5.84 3.385 6.13 3.615 ;
      RECT 5.84 3.385 7.745 3.615 ;
      RECT 7.455 3.385 7.745 3.615 ;
  END
END DFF_X1

END LIBRARY
