# dh_stbuf_1.lef written by dehyst/views/lef.py from the cell's GDS; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dh_stbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dh_stbuf_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 1.83 1.7 2.09 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7905 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 3.28 ;
        RECT 0.34 1.83 0.655 2.09 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.775 2.34 0.935 3.56 ;
        RECT 3.325 0.82 3.485 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.775 0.22 0.935 1.1 ;
        RECT 2.985 0.22 3.145 2.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 1.31 1.88 1.57 ;
      RECT 1.285 0.44 2.645 0.6 ;
      RECT 1.285 0.6 1.445 1.1 ;
      RECT 1.285 2.34 1.445 3.18 ;
      RECT 1.285 3.18 2.39 3.34 ;
      RECT 1.88 0.78 2.04 3 ;
      RECT 2.04 1.31 2.805 1.57 ;
      RECT 2.39 2.45 2.55 3.34 ;
      RECT 2.645 0.44 2.805 1.08 ;
  END
END dh_stbuf_1

END LIBRARY
