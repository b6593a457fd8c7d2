# dh_stdly2_1.lef written by dehyst/views/lef.py from the cell's GDS; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dh_stdly2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dh_stdly2_1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.5 1.31 6.415 1.57 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.802 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.31 1.76 1.57 ;
        RECT 1.505 0.78 1.665 1.31 ;
        RECT 1.76 1.31 1.92 3 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
        RECT 0.175 0.79 0.335 3.56 ;
        RECT 2.865 2.34 3.025 3.56 ;
        RECT 3.715 0.5 3.875 3.56 ;
        RECT 6.475 2.34 6.635 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.515 0.22 0.675 3.06 ;
        RECT 2.61 0.22 2.77 1.1 ;
        RECT 4.055 0.22 4.215 3.28 ;
        RECT 6.475 0.22 6.635 1.11 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.44 2.1 0.6 ;
      RECT 0.855 0.6 1.015 1.1 ;
      RECT 1.25 2.34 1.41 3.18 ;
      RECT 1.25 3.18 2.355 3.34 ;
      RECT 2.1 0.44 2.26 1.31 ;
      RECT 2.1 1.31 3.12 1.57 ;
      RECT 2.355 1.83 3.375 2.09 ;
      RECT 2.355 2.09 2.515 3.34 ;
      RECT 3.12 0.5 3.28 1.57 ;
      RECT 3.375 1.83 3.535 3.28 ;
      RECT 4.395 0.44 5.815 0.6 ;
      RECT 4.395 0.6 4.555 1.1 ;
      RECT 4.395 1.83 5.16 2.09 ;
      RECT 4.65 2.34 4.81 3.18 ;
      RECT 4.65 3.18 5.815 3.34 ;
      RECT 5.16 0.85 5.32 3 ;
      RECT 5.815 0.44 5.975 1.11 ;
      RECT 5.815 2.34 5.975 3.34 ;
  END
END dh_stdly2_1

END LIBRARY
