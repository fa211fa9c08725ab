# Pins for the access-point count, written here to sit just on and just off the Via1 landing and
# just clear of the cell's own Metal2 and just too near it
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO probe
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN FIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 2.835 1.2 3.045 ;
    END
  END FIT
  PIN SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.6 2.84 2.3 3.045 ;
    END
  END SHORT
  PIN SEVERAL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.3 1.1 1.3 ;
    END
  END SEVERAL
  PIN CLEAR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.995 1.2 2.205 ;
    END
  END CLEAR
  PIN BLOCKED
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.6 1.995 2.3 2.205 ;
    END
  END BLOCKED
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  OBS
    LAYER Metal2 ;
      RECT 0.5 2.41 1.2 2.62 ;
      RECT 1.6 2.405 2.3 2.615 ;
  END
END probe

END LIBRARY
