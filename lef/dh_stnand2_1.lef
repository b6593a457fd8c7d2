# dh_stnand2_1.lef written by dehyst/views/lef.py from the cell's GDS; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dh_stnand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dh_stnand2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.39 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.435 1.67 1.615 1.93 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.39 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.945 1.23 2.125 1.49 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5997 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.71 2.11 1.87 3 ;
        RECT 1.87 2.11 2.975 2.37 ;
        RECT 2.305 0.78 2.465 2.11 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.69 2.68 0.85 3.56 ;
        RECT 3.495 0.74 3.655 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.18 0.22 0.34 1.1 ;
        RECT 3.155 0.22 3.315 3.28 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 2.11 1.2 2.37 ;
      RECT 0.18 2.37 0.34 3.28 ;
      RECT 1.2 0.44 2.815 0.6 ;
      RECT 1.2 0.6 1.36 0.76 ;
      RECT 1.2 2.11 1.36 3.18 ;
      RECT 1.2 3.18 2.305 3.34 ;
      RECT 2.305 2.68 2.465 3.34 ;
      RECT 2.815 0.44 2.975 1 ;
  END
END dh_stnand2_1

END LIBRARY
