VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO RETDFF2P_X1
  CLASS CORE ;
  FOREIGN RETDFF2P_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.62 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.355 0.9 3.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.665 2.615 1.365 ;
        RECT 2.365 1.195 2.695 1.365 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3392 ;
    PORT
      LAYER li1 ;
        RECT 10.66 0.67 10.895 1 ;
        RECT 10.66 0.67 10.895 3.655 ;
        RECT 10.66 2.985 10.895 3.655 ;
    END
  END Q
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 14.73 1.115 15.035 1.445 ;
        RECT 16.2 1.115 16.44 1.445 ;
      LAYER met1 ;
        RECT 14.805 1.165 15.095 1.395 ;
        RECT 14.805 1.165 16.43 1.395 ;
        RECT 16.14 1.165 16.43 1.395 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2520 ;
    PORT
      LAYER li1 ;
        RECT 8.335 2.355 8.85 3.135 ;
        RECT 11.645 2.355 11.815 3.135 ;
        RECT 12.1 2.355 12.295 3.135 ;
      LAYER met1 ;
        RECT 8.62 2.855 8.91 3.085 ;
        RECT 8.62 2.855 12.33 3.085 ;
        RECT 11.585 2.855 11.875 3.085 ;
        RECT 12.04 2.855 12.33 3.085 ;
    END
  END RESTORE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 10.23 2.985 10.4 3.655 ;
        RECT 0.83 3.335 1 3.665 ;
        RECT 2.46 3.335 2.63 3.665 ;
        RECT 5.09 3.335 5.26 3.665 ;
        RECT 9.03 3.335 9.2 3.665 ;
        RECT 11.97 3.335 12.14 3.665 ;
        RECT 14.39 3.335 14.56 3.665 ;
        RECT 0.83 3.56 1 4.08 ;
        RECT 2.46 3.56 2.63 4.08 ;
        RECT 5.09 3.56 5.26 4.08 ;
        RECT 9.03 3.56 9.2 4.08 ;
        RECT 10.23 3.56 10.4 4.08 ;
        RECT 11.97 3.56 12.14 4.08 ;
        RECT 14.39 3.56 14.56 4.08 ;
        RECT 0 3.995 21.62 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 21.62 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 21.62 0.085 ;
        RECT 0.695 0 0.865 0.715 ;
        RECT 2 0 2.17 0.715 ;
        RECT 5.195 0 5.365 0.715 ;
        RECT 9.095 0 9.265 0.715 ;
        RECT 10.23 0 10.4 0.715 ;
        RECT 11.76 0 11.93 0.715 ;
        RECT 13.91 0 14.08 0.715 ;
        RECT 15.45 0 15.62 0.715 ;
        RECT 17.3 0 17.47 0.715 ;
        RECT 0.695 0.63 0.865 0.96 ;
        RECT 2 0.63 2.17 0.96 ;
        RECT 5.195 0.63 5.365 0.96 ;
        RECT 9.095 0.63 9.265 0.96 ;
        RECT 11.76 0.63 11.93 0.96 ;
        RECT 13.91 0.63 14.08 0.96 ;
        RECT 15.45 0.63 15.62 0.96 ;
        RECT 17.3 0.63 17.47 0.96 ;
        RECT 10.23 0.67 10.4 1 ;
      LAYER met1 ;
        RECT 0 -0.24 21.62 0.24 ;
    END
  END VSS
  PIN VDDB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 19.615 0.28 20.695 0.64 ;
        RECT 19.615 0.28 19.785 1.22 ;
        RECT 20.525 0.28 20.695 1.22 ;
        RECT 19.615 0.89 19.785 1.22 ;
        RECT 20.525 0.89 20.695 1.22 ;
      LAYER met1 ;
        RECT 20.465 0.94 20.755 1.17 ;
        RECT 20.465 0.94 20.755 2.71 ;
      LAYER met2 ;
        RECT 0 1.9 21.62 2.18 ;
    END
  END VDDB
  OBS
    LAYER li1 ;
      RECT 0.265 0.63 0.435 0.96 ;
      RECT 0.265 0.63 0.435 3.665 ;
      RECT 1.4 0.63 1.57 0.96 ;
      RECT 1.4 0.63 1.57 3.665 ;
      RECT 2.89 0.63 3.06 0.96 ;
      RECT 2.89 0.63 3.06 3.665 ;
      RECT 3.57 0.63 3.74 0.96 ;
      RECT 3.57 0.63 3.74 3.665 ;
      RECT 6.105 0.63 6.275 0.96 ;
      RECT 6.105 0.63 6.275 3.665 ;
      RECT 7.205 0.63 7.375 0.96 ;
      RECT 7.205 0.63 7.375 3.665 ;
      RECT 9.71 0.63 9.88 0.96 ;
      RECT 9.71 0.63 9.88 3.665 ;
      RECT 11.18 0.63 11.35 0.96 ;
      RECT 11.18 0.63 11.35 3.665 ;
      RECT 13.43 0.63 13.6 0.96 ;
      RECT 13.43 0.63 13.6 3.665 ;
      RECT 14.39 0.63 14.56 0.96 ;
      RECT 14.39 0.63 14.56 3.085 ;
      RECT 16.61 0.63 16.78 0.96 ;
      RECT 16.61 0.63 16.78 3.615 ;
      RECT 17.865 0.63 18.035 0.96 ;
      RECT 17.865 0.63 18.035 3.085 ;
      RECT 5.695 0.68 5.935 1.365 ;
      RECT 8.755 0.68 8.925 1.365 ;
      RECT 15.79 0.68 15.96 1.365 ;
      RECT 18.635 0.89 18.805 1.22 ;
      RECT 18.635 0.89 18.805 3.085 ;
      RECT 20.045 0.89 20.215 1.22 ;
      RECT 20.045 0.89 20.215 3.615 ;
      RECT 0.935 1.115 1.105 1.445 ;
      RECT 3.23 1.115 3.4 1.445 ;
      RECT 4.33 1.115 4.5 1.445 ;
      RECT 6.865 1.115 7.035 1.445 ;
      RECT 7.545 1.115 7.715 1.445 ;
      RECT 8.275 1.115 8.515 1.445 ;
      RECT 8.755 1.115 8.925 1.445 ;
      RECT 12.195 1.115 12.715 1.445 ;
      RECT 15.21 1.115 15.38 1.445 ;
      RECT 15.79 1.115 15.96 1.445 ;
      RECT 5.455 1.195 5.785 1.365 ;
      RECT 17.32 1.195 17.65 1.365 ;
      RECT 15.21 1.28 15.38 3.615 ;
      RECT 17.4 1.28 17.57 3.615 ;
      RECT 9.71 1.29 10.41 1.46 ;
      RECT 10.08 1.29 10.41 1.46 ;
      RECT 3.23 2.355 3.4 3.135 ;
      RECT 3.91 2.355 4.08 3.135 ;
      RECT 4.75 2.355 4.92 3.135 ;
      RECT 6.445 2.355 6.615 3.135 ;
      RECT 7.545 2.355 7.715 3.135 ;
      RECT 9.37 2.355 9.54 3.135 ;
      RECT 12.965 2.355 13.195 3.135 ;
      RECT 16.95 2.355 17.12 3.135 ;
      RECT 19.1 2.355 19.27 3.135 ;
      RECT 19.51 2.355 19.75 3.135 ;
      RECT 19.1 2.97 19.27 3.615 ;
      RECT 4.75 3.055 4.92 3.615 ;
      RECT 9.37 3.055 9.54 3.615 ;
      RECT 0.265 3.335 0.435 3.665 ;
      RECT 1.4 3.335 1.57 3.665 ;
      RECT 2.89 3.335 3.06 3.665 ;
      RECT 3.57 3.335 3.74 3.665 ;
      RECT 6.105 3.335 6.275 3.665 ;
      RECT 7.205 3.335 7.375 3.665 ;
      RECT 9.71 3.335 9.88 3.665 ;
      RECT 11.18 3.335 11.35 3.665 ;
      RECT 13.43 3.335 13.6 3.665 ;
    LAYER met1 ;
      RECT 3.51 0.68 3.8 0.91 ;
      RECT 3.51 0.68 5.925 0.91 ;
      RECT 5.635 0.68 5.925 0.91 ;
      RECT 8.695 0.68 8.985 0.91 ;
      RECT 8.695 0.68 9.94 0.91 ;
      RECT 9.65 0.68 9.94 0.91 ;
      RECT 9.94 0.68 16.02 0.91 ;
      RECT 15.73 0.68 16.02 0.91 ;
      RECT 0.205 1.165 0.495 1.395 ;
      RECT 0.205 1.165 7.095 1.395 ;
      RECT 0.875 1.165 1.165 1.395 ;
      RECT 3.17 1.165 3.46 1.395 ;
      RECT 4.27 1.165 4.56 1.395 ;
      RECT 6.805 1.165 7.095 1.395 ;
      RECT 7.095 1.165 7.775 1.395 ;
      RECT 7.485 1.165 7.775 1.395 ;
      RECT 8.285 1.165 8.575 1.395 ;
      RECT 8.285 1.165 12.425 1.395 ;
      RECT 11.12 1.165 11.41 1.395 ;
      RECT 12.135 1.165 12.425 1.395 ;
      RECT 1.34 2.855 1.63 3.085 ;
      RECT 1.34 2.855 6.675 3.085 ;
      RECT 3.17 2.855 3.46 3.085 ;
      RECT 3.85 2.855 4.14 3.085 ;
      RECT 6.385 2.855 6.675 3.085 ;
      RECT 6.675 2.855 7.775 3.085 ;
      RECT 7.485 2.855 7.775 3.085 ;
      RECT 12.965 2.855 13.255 3.085 ;
      RECT 12.965 2.855 19.74 3.085 ;
      RECT 14.33 2.855 14.62 3.085 ;
      RECT 16.89 2.855 17.18 3.085 ;
      RECT 17.805 2.855 18.095 3.085 ;
      RECT 18.575 2.855 18.865 3.085 ;
      RECT 19.45 2.855 19.74 3.085 ;
      RECT 4.69 3.385 4.98 3.615 ;
      RECT 4.69 3.385 6.335 3.615 ;
      RECT 6.045 3.385 6.335 3.615 ;
      RECT 7.145 3.385 7.435 3.615 ;
      RECT 7.145 3.385 9.6 3.615 ;
      RECT 9.31 3.385 9.6 3.615 ;
      RECT 9.6 3.385 15.44 3.615 ;
      RECT 13.37 3.385 13.66 3.615 ;
      RECT 15.15 3.385 15.44 3.615 ;
      RECT 16.55 3.385 16.84 3.615 ;
      RECT 16.55 3.385 20.275 3.615 ;
      RECT 17.34 3.385 17.63 3.615 ;
      RECT 19.04 3.385 19.33 3.615 ;
      RECT 19.985 3.385 20.275 3.615 ;
  END
END RETDFF2P_X1

END LIBRARY
