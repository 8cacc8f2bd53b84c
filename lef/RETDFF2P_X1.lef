VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO RETDFF2P_X1
  CLASS CORE ;
  FOREIGN RETDFF2P_X1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.7 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ebb12 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1402 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.355 2.16 3.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.665 2.645 1.445 ;
        RECT 2.445 1.115 2.645 1.445 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3445 ;
    PORT
      LAYER li1 ;
        RECT 9.74 0.67 9.975 3.655 ;
        RECT 9.74 0.675 9.975 1.005 ;
        RECT 9.74 2.98 9.975 3.65 ;
    END
  END Q
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 13.81 1.115 14.115 1.445 ;
        RECT 15.28 1.115 15.52 1.445 ;
      LAYER met1 ;
        RECT 13.885 1.165 14.175 1.395 ;
        RECT 13.885 1.165 15.51 1.395 ;
        RECT 15.22 1.165 15.51 1.395 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2520 ;
    PORT
      LAYER li1 ;
        RECT 7.39 2.355 7.75 3.135 ;
        RECT 10.725 2.355 10.895 3.135 ;
        RECT 11.18 2.355 11.375 3.135 ;
      LAYER met1 ;
        RECT 7.52 2.855 7.81 3.085 ;
        RECT 7.52 2.855 11.41 3.085 ;
        RECT 10.665 2.855 10.955 3.085 ;
        RECT 11.12 2.855 11.41 3.085 ;
    END
  END RESTORE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 4.735 2.98 4.905 3.65 ;
        RECT 8.095 2.98 8.265 3.65 ;
        RECT 9.31 2.98 9.48 3.65 ;
        RECT 0.89 3.335 1.06 3.665 ;
        RECT 2.15 3.335 2.32 3.665 ;
        RECT 4.735 3.335 4.905 3.665 ;
        RECT 8.095 3.335 8.265 3.665 ;
        RECT 11.05 3.335 11.22 3.665 ;
        RECT 13.47 3.335 13.64 3.665 ;
        RECT 0.89 3.56 1.06 4.08 ;
        RECT 2.15 3.56 2.32 4.08 ;
        RECT 4.735 3.56 4.905 4.08 ;
        RECT 8.095 3.56 8.265 4.08 ;
        RECT 9.31 3.56 9.48 4.08 ;
        RECT 11.05 3.56 11.22 4.08 ;
        RECT 13.47 3.56 13.64 4.08 ;
        RECT 0 3.995 20.7 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 20.7 4.32 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 20.7 0.085 ;
        RECT 0.89 0 1.06 0.715 ;
        RECT 2.1 0 2.27 0.715 ;
        RECT 4.715 0 4.885 0.715 ;
        RECT 8.19 0 8.36 0.715 ;
        RECT 9.31 0 9.48 0.715 ;
        RECT 10.84 0 11.01 0.715 ;
        RECT 12.99 0 13.16 0.715 ;
        RECT 14.53 0 14.7 0.715 ;
        RECT 16.38 0 16.55 0.715 ;
        RECT 0.89 0.63 1.06 0.96 ;
        RECT 2.1 0.63 2.27 0.96 ;
        RECT 4.715 0.63 4.885 0.96 ;
        RECT 8.19 0.63 8.36 0.96 ;
        RECT 10.84 0.63 11.01 0.96 ;
        RECT 12.99 0.63 13.16 0.96 ;
        RECT 14.53 0.63 14.7 0.96 ;
        RECT 16.38 0.63 16.55 0.96 ;
        RECT 2.1 0.675 2.27 1.005 ;
        RECT 9.31 0.675 9.48 1.005 ;
      LAYER met1 ;
        RECT 0 -0.24 20.7 0.24 ;
    END
  END VSS
  PIN VDDB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 18.695 0.28 19.775 0.64 ;
        RECT 18.695 0.28 18.865 1.22 ;
        RECT 19.605 0.28 19.775 1.22 ;
        RECT 18.695 0.89 18.865 1.22 ;
        RECT 19.605 0.89 19.775 1.22 ;
      LAYER met1 ;
        RECT 19.545 0.94 19.835 1.17 ;
        RECT 19.545 0.94 19.835 2.71 ;
      LAYER met2 ;
        RECT 0 1.9 20.7 2.18 ;
    END
  END VDDB
  OBS
    LAYER li1 ;
      RECT 0.46 0.63 0.63 0.96 ;
      RECT 0.46 0.63 0.63 3.665 ;
      RECT 1.61 0.63 1.78 3.665 ;
      RECT 3.295 0.63 3.465 0.96 ;
      RECT 3.295 0.63 3.465 3.665 ;
      RECT 5.395 0.63 5.565 0.96 ;
      RECT 5.395 0.63 5.565 3.665 ;
      RECT 6.415 0.63 6.585 0.96 ;
      RECT 6.415 0.63 6.585 3.665 ;
      RECT 8.79 0.63 8.96 0.96 ;
      RECT 8.79 0.63 8.96 3.665 ;
      RECT 10.26 0.63 10.43 0.96 ;
      RECT 10.26 0.63 10.43 3.665 ;
      RECT 12.51 0.63 12.68 0.96 ;
      RECT 12.51 0.63 12.68 3.665 ;
      RECT 13.47 0.63 13.64 0.96 ;
      RECT 13.47 0.63 13.64 3.085 ;
      RECT 15.69 0.63 15.86 0.96 ;
      RECT 15.69 0.63 15.86 3.615 ;
      RECT 16.945 0.63 17.115 0.96 ;
      RECT 16.945 0.63 17.115 3.085 ;
      RECT 1.61 0.675 1.78 1.005 ;
      RECT 5.055 0.68 5.225 1.445 ;
      RECT 7.81 0.68 7.98 1.365 ;
      RECT 14.87 0.68 15.04 1.365 ;
      RECT 17.715 0.89 17.885 1.22 ;
      RECT 17.715 0.89 17.885 3.085 ;
      RECT 19.125 0.89 19.295 1.22 ;
      RECT 19.125 0.89 19.295 3.615 ;
      RECT 2.955 1.115 3.125 1.445 ;
      RECT 3.975 1.115 4.145 1.445 ;
      RECT 3.975 1.115 4.145 3.055 ;
      RECT 4.475 1.115 4.645 1.445 ;
      RECT 5.055 1.115 5.225 1.445 ;
      RECT 5.735 1.115 5.905 1.445 ;
      RECT 5.735 1.115 5.905 3.055 ;
      RECT 6.755 1.115 6.925 1.445 ;
      RECT 7.33 1.115 7.57 1.445 ;
      RECT 7.81 1.115 7.98 1.445 ;
      RECT 11.275 1.115 11.795 1.445 ;
      RECT 14.29 1.115 14.46 1.445 ;
      RECT 14.87 1.115 15.04 1.445 ;
      RECT 3.635 1.195 3.805 3.135 ;
      RECT 4.315 1.195 4.645 1.365 ;
      RECT 4.315 1.195 4.485 3.615 ;
      RECT 6.075 1.195 6.245 3.135 ;
      RECT 16.4 1.195 16.73 1.365 ;
      RECT 1.085 1.21 1.255 1.785 ;
      RECT 8.45 1.21 8.62 1.785 ;
      RECT 14.29 1.28 14.46 3.615 ;
      RECT 16.48 1.28 16.65 3.615 ;
      RECT 1.17 1.29 1.61 1.46 ;
      RECT 8.45 1.29 8.62 3.615 ;
      RECT 8.79 1.29 9.49 1.46 ;
      RECT 9.16 1.29 9.49 1.46 ;
      RECT 2.925 2.355 3.095 3.135 ;
      RECT 3.635 2.355 3.805 3.135 ;
      RECT 6.075 2.355 6.245 3.135 ;
      RECT 6.755 2.355 6.925 3.135 ;
      RECT 12.045 2.355 12.275 3.135 ;
      RECT 16.03 2.355 16.2 3.135 ;
      RECT 18.18 2.355 18.35 3.135 ;
      RECT 18.59 2.355 18.83 3.135 ;
      RECT 18.18 2.97 18.35 3.615 ;
      RECT 5.395 2.98 5.565 3.65 ;
      RECT 8.79 2.98 8.96 3.65 ;
      RECT 0.46 3.335 0.63 3.665 ;
      RECT 1.61 3.335 1.78 3.665 ;
      RECT 3.295 3.335 3.465 3.665 ;
      RECT 5.395 3.335 5.565 3.665 ;
      RECT 6.415 3.335 6.585 3.665 ;
      RECT 10.26 3.335 10.43 3.665 ;
      RECT 12.51 3.335 12.68 3.665 ;
    LAYER met1 ;
      RECT 3.235 0.68 3.525 0.91 ;
      RECT 3.235 0.68 5.285 0.91 ;
      RECT 4.995 0.68 5.285 0.91 ;
      RECT 7.75 0.68 8.04 0.91 ;
      RECT 7.75 0.68 9.02 0.91 ;
      RECT 8.73 0.68 9.02 0.91 ;
      RECT 9.02 0.68 15.1 0.91 ;
      RECT 14.81 0.68 15.1 0.91 ;
      RECT 1.55 1.165 1.84 1.395 ;
      RECT 1.55 1.165 6.305 1.395 ;
      RECT 2.895 1.165 3.185 1.395 ;
      RECT 3.575 1.165 3.865 1.395 ;
      RECT 5.875 1.165 6.985 1.395 ;
      RECT 6.015 1.165 6.305 1.395 ;
      RECT 6.695 1.165 6.985 1.395 ;
      RECT 7.34 1.165 7.63 1.395 ;
      RECT 7.34 1.165 11.505 1.395 ;
      RECT 10.2 1.165 10.49 1.395 ;
      RECT 11.215 1.165 11.505 1.395 ;
      RECT 2.865 2.59 3.155 3.085 ;
      RECT 2.865 2.59 6.105 3.085 ;
      RECT 2.895 2.59 3.125 3.615 ;
      RECT 3.915 2.59 4.205 3.085 ;
      RECT 5.675 2.59 5.965 3.085 ;
      RECT 5.675 2.59 6.985 3.085 ;
      RECT 6.695 2.59 6.985 3.085 ;
      RECT 12.045 2.855 12.335 3.085 ;
      RECT 12.045 2.855 18.82 3.085 ;
      RECT 13.41 2.855 13.7 3.085 ;
      RECT 15.97 2.855 16.26 3.085 ;
      RECT 16.885 2.855 17.175 3.085 ;
      RECT 17.655 2.855 17.945 3.085 ;
      RECT 18.53 2.855 18.82 3.085 ;
      RECT 0.4 3.385 0.69 3.615 ;
      RECT 0.4 3.385 3.125 3.615 ;
      RECT 4.255 3.385 4.545 3.615 ;
      RECT 4.255 3.385 5.625 3.615 ;
      RECT 5.335 3.385 5.625 3.615 ;
      RECT 6.355 3.385 6.645 3.615 ;
      RECT 6.355 3.385 8.68 3.615 ;
      RECT 8.39 3.385 8.68 3.615 ;
      RECT 8.68 3.385 14.52 3.615 ;
      RECT 12.45 3.385 12.74 3.615 ;
      RECT 14.23 3.385 14.52 3.615 ;
      RECT 15.63 3.385 15.92 3.615 ;
      RECT 15.63 3.385 19.355 3.615 ;
      RECT 16.42 3.385 16.71 3.615 ;
      RECT 18.12 3.385 18.41 3.615 ;
      RECT 19.065 3.385 19.355 3.615 ;
  END
END RETDFF2P_X1

END LIBRARY
