VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# Written by safebody.views.lef from the cell's layout; do not edit.

MACRO safebody__tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN safebody__tap_1 0 0 ;
  SIZE 0.92 BY 5.44 ;
  SYMMETRY X Y ;
  SITE safebody ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.375 4.755 0.545 5.085 ;
      LAYER met1 ;
        RECT 0 5.2 0.92 5.68 ;
        RECT 0.315 4.805 0.605 5.035 ;
        RECT 0.315 4.805 0.605 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.355 0.545 0.685 ;
      LAYER met1 ;
        RECT 0 -0.24 0.92 0.24 ;
        RECT 0.315 0.405 0.605 0.635 ;
        RECT 0.315 0 0.605 0.635 ;
    END
  END VSS
END safebody__tap_1

END LIBRARY
