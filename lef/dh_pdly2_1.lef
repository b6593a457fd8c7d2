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
    PORT
      LAYER Metal1 ;
        RECT 0.435 2.11 1.135 2.37 ;
    END
  END A
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.38 1.15 13.135 1.41 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.265 0.71 9.425 3 ;
        RECT 9.425 2.11 9.775 2.37 ;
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
        RECT 3.27 2.74 3.43 3.56 ;
        RECT 4.29 2.68 4.45 3.56 ;
        RECT 6.84 0.76 7 3.56 ;
        RECT 8.67 2.74 8.83 3.56 ;
        RECT 10.21 2.74 10.37 3.56 ;
        RECT 12.635 2.74 12.795 3.56 ;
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
        RECT 3.27 0.22 3.43 0.92 ;
        RECT 4.29 0.22 4.45 0.76 ;
        RECT 6.5 0.22 6.66 2.86 ;
        RECT 8.67 0.22 8.83 0.97 ;
        RECT 10.21 0.22 10.37 0.97 ;
        RECT 12.635 0.22 12.795 0.92 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.44 2.08 0.6 ;
      RECT 0.69 0.6 0.85 0.76 ;
      RECT 0.69 2.68 0.85 3.18 ;
      RECT 0.69 3.18 1.825 3.34 ;
      RECT 1.25 1.15 1.54 1.41 ;
      RECT 1.315 0.78 1.475 1.15 ;
      RECT 1.315 1.41 1.475 3 ;
      RECT 1.475 2.11 2.24 2.37 ;
      RECT 1.825 2.6 1.985 3.34 ;
      RECT 2.08 0.44 2.24 1.02 ;
      RECT 3.78 0.66 3.94 3 ;
      RECT 3.94 1.63 5.215 1.89 ;
      RECT 4.8 0.44 6.16 0.6 ;
      RECT 4.8 0.6 4.96 0.76 ;
      RECT 4.8 2.68 4.96 3.18 ;
      RECT 4.8 3.18 5.905 3.34 ;
      RECT 5.33 2.11 6.32 2.37 ;
      RECT 5.395 0.78 5.555 2.11 ;
      RECT 5.395 2.37 5.555 3 ;
      RECT 5.905 2.6 6.065 3.34 ;
      RECT 6.16 0.44 6.32 1.02 ;
      RECT 7.285 2.11 7.575 2.37 ;
      RECT 7.35 0.66 7.51 2.11 ;
      RECT 7.35 2.37 7.51 3 ;
      RECT 7.69 1.63 7.98 1.89 ;
      RECT 7.755 1.89 7.915 2.37 ;
      RECT 8.16 0.66 8.32 2.11 ;
      RECT 8.16 2.11 8.32 3 ;
      RECT 8.32 2.11 8.925 2.37 ;
      RECT 8.925 1.15 9.085 2.37 ;
      RECT 9.955 1.15 10.115 2.11 ;
      RECT 9.955 2.11 10.72 2.37 ;
      RECT 10.72 0.66 10.88 3 ;
      RECT 11.06 1.63 11.35 1.89 ;
      RECT 11.125 1.15 11.285 1.63 ;
      RECT 11.465 1.15 11.755 1.41 ;
      RECT 11.53 0.66 11.69 1.15 ;
      RECT 11.53 1.41 11.69 3 ;
      RECT 11.975 1.63 12.265 1.89 ;
      RECT 12.04 0.66 12.2 1.63 ;
      RECT 12.04 1.89 12.2 3 ;
    LAYER Metal2 ;
      RECT 1.25 1.18 11.755 1.38 ;
      RECT 5.33 2.14 7.575 2.34 ;
      RECT 7.69 1.66 12.265 1.86 ;
  END
END dh_pdly2_1

END LIBRARY
