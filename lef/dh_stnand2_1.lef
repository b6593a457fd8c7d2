# dh_stnand2_1.lef written by dehyst/views/lef.py from the cell's GDS; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dh_stnand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dh_stnand2_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6968 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.11 1.95 2.575 2.21 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.52 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.485 1.47 3.725 1.73 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.478 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 1.95 3.905 2.21 ;
        RECT 2.755 2.21 2.915 3 ;
        RECT 3.905 0.78 4.065 2.98 ;
        RECT 4.065 1.95 4.86 2.21 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.18 2.48 0.34 3.56 ;
        RECT 1.23 2.46 1.39 3.56 ;
        RECT 5.38 0.5 5.54 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.23 0.22 1.39 1.1 ;
        RECT 5.04 0.22 5.2 3.28 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 1.95 1.77 2.21 ;
      RECT 0.69 2.21 0.85 3.08 ;
      RECT 1.77 1.95 1.93 3.18 ;
      RECT 1.77 3.18 4.445 3.34 ;
      RECT 2.755 0.44 4.7 0.6 ;
      RECT 2.755 0.6 2.915 1.1 ;
      RECT 3.28 2.68 3.44 3.18 ;
      RECT 4.445 2.68 4.605 3.34 ;
      RECT 4.7 0.44 4.86 1.1 ;
  END
END dh_stnand2_1

END LIBRARY
