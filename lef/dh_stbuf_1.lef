# dh_stbuf_1.lef written by dehyst/views/lef.py from the cell's GDS; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dh_stbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dh_stbuf_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.28 0.56 2.16 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.24 0.5 4.4 3.28 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 1.76 2.34 1.92 3.56 ;
        RECT 2.78 0.82 2.94 3.56 ;
        RECT 3.63 2.34 3.79 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.76 0.22 1.92 1.1 ;
        RECT 3.12 0.22 3.28 2.71 ;
        RECT 3.63 0.22 3.79 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.74 0.5 0.9 3.28 ;
      RECT 0.9 1.64 2.195 1.8 ;
      RECT 1.25 0.5 1.41 1.28 ;
      RECT 1.25 1.28 2.27 1.44 ;
      RECT 1.25 2 2.27 2.16 ;
      RECT 1.25 2.16 1.41 3.28 ;
      RECT 2.27 0.82 2.43 1.44 ;
      RECT 2.27 2 2.43 2.71 ;
  END
END dh_stbuf_1

END LIBRARY
