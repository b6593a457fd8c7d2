# dh_pdly2_1.lef written by dehyst/views/lef.py from the cell's GDS; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dh_pdly2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dh_pdly2_1 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.435 2.11 1.135 2.37 ;
    END
  END A
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4212 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.33 1.15 13.135 1.41 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1172 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.705 0.5 8.865 3 ;
        RECT 8.865 2.11 9.295 2.37 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
        RECT 0.18 2.68 0.34 3.56 ;
        RECT 2.76 0.76 2.92 3.56 ;
        RECT 3.81 2.68 3.97 3.56 ;
        RECT 6.36 0.76 6.52 3.56 ;
        RECT 8.11 2.74 8.27 3.56 ;
        RECT 9.73 2.74 9.89 3.56 ;
        RECT 12.88 2.74 13.04 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 2.42 0.22 2.58 2.86 ;
        RECT 3.81 0.22 3.97 0.76 ;
        RECT 6.02 0.22 6.18 2.86 ;
        RECT 8.11 0.22 8.27 0.76 ;
        RECT 9.73 0.22 9.89 0.76 ;
        RECT 12.88 0.22 13.04 0.92 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.44 2.08 0.6 ;
      RECT 0.69 0.6 0.85 0.76 ;
      RECT 0.69 2.68 0.85 3.18 ;
      RECT 0.69 3.18 1.825 3.34 ;
      RECT 1.29 1.135 1.5 1.425 ;
      RECT 1.315 0.78 1.475 1.135 ;
      RECT 1.315 1.425 1.475 3 ;
      RECT 1.475 2.11 2.24 2.37 ;
      RECT 1.825 2.6 1.985 3.34 ;
      RECT 2.08 0.44 2.24 1.02 ;
      RECT 3.27 0.66 3.43 3 ;
      RECT 3.43 1.63 4.735 1.89 ;
      RECT 4.32 0.44 5.68 0.6 ;
      RECT 4.32 0.6 4.48 0.76 ;
      RECT 4.32 2.68 4.48 3.18 ;
      RECT 4.32 3.18 5.425 3.34 ;
      RECT 4.89 2.095 5.1 2.385 ;
      RECT 4.915 0.78 5.075 2.095 ;
      RECT 4.915 2.385 5.075 3 ;
      RECT 5.1 2.11 5.84 2.37 ;
      RECT 5.425 2.6 5.585 3.34 ;
      RECT 5.68 0.44 5.84 1.02 ;
      RECT 6.845 2.095 7.055 2.385 ;
      RECT 6.87 0.5 7.03 2.095 ;
      RECT 6.87 2.385 7.03 3.28 ;
      RECT 7.21 1.615 7.42 1.905 ;
      RECT 7.235 1.905 7.395 2.37 ;
      RECT 7.6 0.5 7.76 2.11 ;
      RECT 7.6 2.11 7.76 3.28 ;
      RECT 7.76 2.11 8.365 2.37 ;
      RECT 8.365 1.15 8.525 2.37 ;
      RECT 9.475 1.15 9.635 2.11 ;
      RECT 9.475 2.11 10.24 2.37 ;
      RECT 10.24 0.5 10.4 3.18 ;
      RECT 10.24 3.18 11.48 3.34 ;
      RECT 10.58 1.615 10.79 1.905 ;
      RECT 10.605 1.15 10.765 1.615 ;
      RECT 10.945 1.135 11.155 1.425 ;
      RECT 10.97 0.5 11.13 1.135 ;
      RECT 10.97 1.425 11.13 3 ;
      RECT 11.48 2.68 11.64 3.34 ;
      RECT 11.965 1.615 12.175 1.905 ;
      RECT 11.99 0.66 12.15 1.615 ;
      RECT 11.99 1.905 12.15 3 ;
    LAYER Via1 ;
      RECT 1.3 1.185 1.49 1.375 ;
      RECT 4.9 2.145 5.09 2.335 ;
      RECT 6.855 2.145 7.045 2.335 ;
      RECT 7.22 1.665 7.41 1.855 ;
      RECT 10.59 1.665 10.78 1.855 ;
      RECT 10.955 1.185 11.145 1.375 ;
      RECT 11.975 1.665 12.165 1.855 ;
    LAYER Metal2 ;
      RECT 1.25 1.18 11.195 1.38 ;
      RECT 4.85 2.14 7.095 2.34 ;
      RECT 7.17 1.66 12.215 1.86 ;
  END
END dh_pdly2_1

END LIBRARY
