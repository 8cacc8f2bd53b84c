VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO RETDFF2P_X1
  CLASS CORE ;
  FOREIGN RETDFF2P_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.16 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.355 0.81 3.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 2.17 0.665 2.65 1.365 ;
        RECT 2.195 1.195 2.525 1.365 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3392 ;
    PORT
      LAYER li1 ;
        RECT 10.265 0.67 10.45 1 ;
        RECT 10.265 0.67 10.45 3.655 ;
        RECT 10.265 2.985 10.45 3.655 ;
    END
  END Q
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 14.35 1.115 14.615 1.445 ;
        RECT 15.82 1.115 16.06 1.445 ;
      LAYER met1 ;
        RECT 14.385 1.165 14.675 1.395 ;
        RECT 14.385 1.165 16.05 1.395 ;
        RECT 15.76 1.165 16.05 1.395 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2520 ;
    PORT
      LAYER li1 ;
        RECT 8.015 2.355 8.5 3.135 ;
        RECT 11.185 2.355 11.435 3.135 ;
        RECT 11.68 2.355 11.915 3.135 ;
      LAYER met1 ;
        RECT 8.27 2.855 8.56 3.085 ;
        RECT 8.27 2.855 11.91 3.085 ;
        RECT 11.165 2.855 11.455 3.085 ;
        RECT 11.62 2.855 11.91 3.085 ;
    END
  END RESTORE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 9.85 2.985 10.02 3.655 ;
        RECT 0.74 3.335 0.91 3.665 ;
        RECT 2.34 3.335 2.51 3.665 ;
        RECT 5.02 3.335 5.19 3.665 ;
        RECT 8.65 3.335 8.82 3.665 ;
        RECT 11.59 3.335 11.76 3.665 ;
        RECT 14.01 3.335 14.18 3.665 ;
        RECT 0.74 3.56 0.91 4.08 ;
        RECT 2.34 3.56 2.51 4.08 ;
        RECT 5.02 3.56 5.19 4.08 ;
        RECT 8.65 3.56 8.82 4.08 ;
        RECT 9.85 3.56 10.02 4.08 ;
        RECT 11.59 3.56 11.76 4.08 ;
        RECT 14.01 3.56 14.18 4.08 ;
        RECT 0 3.995 21.16 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 21.16 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 21.16 0.085 ;
        RECT 0.605 0 0.775 0.715 ;
        RECT 1.83 0 2 0.715 ;
        RECT 5.125 0 5.295 0.715 ;
        RECT 8.775 0 8.945 0.715 ;
        RECT 9.85 0 10.02 0.715 ;
        RECT 11.38 0 11.55 0.715 ;
        RECT 13.53 0 13.7 0.715 ;
        RECT 15.07 0 15.24 0.715 ;
        RECT 16.92 0 17.09 0.715 ;
        RECT 0.605 0.63 0.775 0.96 ;
        RECT 1.83 0.63 2 0.96 ;
        RECT 5.125 0.63 5.295 0.96 ;
        RECT 8.775 0.63 8.945 0.96 ;
        RECT 11.38 0.63 11.55 0.96 ;
        RECT 13.53 0.63 13.7 0.96 ;
        RECT 15.07 0.63 15.24 0.96 ;
        RECT 16.92 0.63 17.09 0.96 ;
        RECT 9.85 0.67 10.02 1 ;
      LAYER met1 ;
        RECT 0 -0.24 21.16 0.24 ;
    END
  END VSS
  PIN VDDB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 19.235 0.28 20.315 0.64 ;
        RECT 19.235 0.28 19.405 1.22 ;
        RECT 20.145 0.28 20.315 1.22 ;
        RECT 19.235 0.89 19.405 1.22 ;
        RECT 20.145 0.89 20.315 1.22 ;
      LAYER met1 ;
        RECT 20.085 0.94 20.375 1.17 ;
        RECT 20.085 0.94 20.375 2.71 ;
      LAYER met2 ;
        RECT 0 1.9 21.16 2.18 ;
    END
  END VDDB
  OBS
    LAYER li1 ;
      RECT 0.175 0.63 0.345 0.96 ;
      RECT 0.175 0.63 0.345 3.665 ;
      RECT 1.31 0.63 1.48 0.96 ;
      RECT 1.31 0.63 1.48 3.665 ;
      RECT 2.82 0.63 2.99 0.96 ;
      RECT 2.82 0.63 2.99 3.665 ;
      RECT 3.5 0.63 3.67 0.96 ;
      RECT 3.5 0.63 3.67 3.665 ;
      RECT 6.035 0.63 6.205 0.96 ;
      RECT 6.035 0.63 6.205 3.665 ;
      RECT 7.135 0.63 7.305 0.96 ;
      RECT 7.135 0.63 7.305 3.665 ;
      RECT 9.33 0.63 9.5 0.96 ;
      RECT 9.33 0.63 9.5 3.665 ;
      RECT 10.8 0.63 10.97 0.96 ;
      RECT 10.8 0.63 10.97 3.665 ;
      RECT 13.05 0.63 13.22 0.96 ;
      RECT 13.05 0.63 13.22 3.665 ;
      RECT 14.01 0.63 14.18 0.96 ;
      RECT 14.01 0.63 14.18 3.085 ;
      RECT 16.23 0.63 16.4 0.96 ;
      RECT 16.23 0.63 16.4 3.615 ;
      RECT 17.485 0.63 17.655 0.96 ;
      RECT 17.485 0.63 17.655 3.085 ;
      RECT 5.625 0.68 5.865 1.365 ;
      RECT 8.435 0.68 8.605 1.365 ;
      RECT 15.41 0.68 15.58 1.365 ;
      RECT 18.255 0.89 18.425 1.22 ;
      RECT 18.255 0.89 18.425 3.085 ;
      RECT 19.665 0.89 19.835 1.22 ;
      RECT 19.665 0.89 19.835 3.615 ;
      RECT 0.845 1.115 1.015 1.445 ;
      RECT 3.16 1.115 3.33 1.445 ;
      RECT 4.26 1.115 4.43 1.445 ;
      RECT 6.795 1.115 6.965 1.445 ;
      RECT 7.475 1.115 7.645 1.445 ;
      RECT 7.955 1.115 8.195 1.445 ;
      RECT 8.435 1.115 8.605 1.445 ;
      RECT 11.815 1.115 12.335 1.445 ;
      RECT 14.83 1.115 15 1.445 ;
      RECT 15.41 1.115 15.58 1.445 ;
      RECT 5.385 1.195 5.715 1.365 ;
      RECT 16.94 1.195 17.27 1.365 ;
      RECT 14.83 1.28 15 3.615 ;
      RECT 17.02 1.28 17.19 3.615 ;
      RECT 9.33 1.29 10.03 1.46 ;
      RECT 9.7 1.29 10.03 1.46 ;
      RECT 3.16 2.355 3.33 3.135 ;
      RECT 3.84 2.355 4.01 3.135 ;
      RECT 4.68 2.355 4.85 3.135 ;
      RECT 6.375 2.355 6.545 3.135 ;
      RECT 7.475 2.355 7.645 3.135 ;
      RECT 8.99 2.355 9.16 3.135 ;
      RECT 12.585 2.355 12.815 3.135 ;
      RECT 16.57 2.355 16.74 3.135 ;
      RECT 18.72 2.355 18.89 3.135 ;
      RECT 19.13 2.355 19.37 3.135 ;
      RECT 18.72 2.97 18.89 3.615 ;
      RECT 4.68 3.055 4.85 3.615 ;
      RECT 8.99 3.055 9.16 3.615 ;
      RECT 0.175 3.335 0.345 3.665 ;
      RECT 1.31 3.335 1.48 3.665 ;
      RECT 2.82 3.335 2.99 3.665 ;
      RECT 3.5 3.335 3.67 3.665 ;
      RECT 6.035 3.335 6.205 3.665 ;
      RECT 7.135 3.335 7.305 3.665 ;
      RECT 9.33 3.335 9.5 3.665 ;
      RECT 10.8 3.335 10.97 3.665 ;
      RECT 13.05 3.335 13.22 3.665 ;
    LAYER met1 ;
      RECT 3.44 0.68 3.73 0.91 ;
      RECT 3.44 0.68 5.855 0.91 ;
      RECT 5.565 0.68 5.855 0.91 ;
      RECT 8.375 0.68 8.665 0.91 ;
      RECT 8.375 0.68 9.56 0.91 ;
      RECT 9.27 0.68 9.56 0.91 ;
      RECT 9.56 0.68 15.64 0.91 ;
      RECT 15.35 0.68 15.64 0.91 ;
      RECT 0.115 1.165 0.405 1.395 ;
      RECT 0.115 1.165 7.025 1.395 ;
      RECT 0.785 1.165 1.075 1.395 ;
      RECT 3.1 1.165 3.39 1.395 ;
      RECT 4.2 1.165 4.49 1.395 ;
      RECT 6.735 1.165 7.025 1.395 ;
      RECT 7.025 1.165 7.705 1.395 ;
      RECT 7.415 1.165 7.705 1.395 ;
      RECT 7.965 1.165 8.255 1.395 ;
      RECT 7.965 1.165 12.045 1.395 ;
      RECT 10.74 1.165 11.03 1.395 ;
      RECT 11.755 1.165 12.045 1.395 ;
      RECT 1.25 2.855 1.54 3.085 ;
      RECT 1.25 2.855 6.605 3.085 ;
      RECT 3.1 2.855 3.39 3.085 ;
      RECT 3.78 2.855 4.07 3.085 ;
      RECT 6.315 2.855 6.605 3.085 ;
      RECT 6.605 2.855 7.705 3.085 ;
      RECT 7.415 2.855 7.705 3.085 ;
      RECT 12.585 2.855 12.875 3.085 ;
      RECT 12.585 2.855 19.36 3.085 ;
      RECT 13.95 2.855 14.24 3.085 ;
      RECT 16.51 2.855 16.8 3.085 ;
      RECT 17.425 2.855 17.715 3.085 ;
      RECT 18.195 2.855 18.485 3.085 ;
      RECT 19.07 2.855 19.36 3.085 ;
      RECT 4.62 3.385 4.91 3.615 ;
      RECT 4.62 3.385 6.265 3.615 ;
      RECT 5.975 3.385 6.265 3.615 ;
      RECT 7.075 3.385 7.365 3.615 ;
      RECT 7.075 3.385 9.22 3.615 ;
      RECT 8.93 3.385 9.22 3.615 ;
      RECT 9.22 3.385 15.06 3.615 ;
      RECT 12.99 3.385 13.28 3.615 ;
      RECT 14.77 3.385 15.06 3.615 ;
      RECT 16.17 3.385 16.46 3.615 ;
      RECT 16.17 3.385 19.895 3.615 ;
      RECT 16.96 3.385 17.25 3.615 ;
      RECT 18.66 3.385 18.95 3.615 ;
      RECT 19.605 3.385 19.895 3.615 ;
  END
END RETDFF2P_X1

END LIBRARY
