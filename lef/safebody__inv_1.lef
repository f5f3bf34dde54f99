VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# Written by safebody.views.lef from the cell's layout; do not edit.

MACRO safebody__inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN safebody__inv_1 0 0 ;
  SIZE 13.8 BY 10.88 ;
  SYMMETRY Y ;
  SITE safebody ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 3.99 6.755 4.41 ;
        RECT 8.425 3.99 8.595 4.41 ;
        RECT 7.045 0.845 7.215 1.265 ;
        RECT 6.585 3.485 8.595 3.655 ;
      LAYER met1 ;
        RECT 6.525 3.455 6.815 3.685 ;
        RECT 6.525 3.96 6.815 4.19 ;
        RECT 6.525 3.455 6.815 4.19 ;
        RECT 8.365 3.455 8.655 3.685 ;
        RECT 8.365 3.96 8.655 4.19 ;
        RECT 8.365 3.455 8.655 4.19 ;
        RECT 6.985 3.455 7.275 3.685 ;
        RECT 6.985 1.065 7.275 1.295 ;
        RECT 6.985 1.065 7.275 3.685 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.045 3.99 7.215 7.635 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 6.125 5.355 6.295 7.635 ;
        RECT 7.965 5.355 8.135 7.255 ;
      LAYER met1 ;
        RECT 0 5.2 13.8 5.68 ;
        RECT 6.065 5.325 6.355 5.555 ;
        RECT 7.905 5.325 8.195 5.555 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 6.125 0.36 6.295 0.69 ;
        RECT 6.125 3.99 6.295 4.895 ;
      LAYER met1 ;
        RECT 0 -0.24 13.8 0.24 ;
        RECT 0 10.64 13.8 11.12 ;
        RECT 6.065 0.41 6.355 0.64 ;
        RECT 6.065 0 6.355 0.64 ;
        RECT 6.065 3.96 6.355 4.19 ;
        RECT 6.065 -0.115 6.355 4.19 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 8.885 3.99 9.055 7.255 ;
      RECT 7.965 0.36 8.135 1.265 ;
      RECT 7.505 3.99 7.675 5.58 ;
      RECT 7.505 3.145 9.055 3.315 ;
    LAYER met1 ;
      RECT 8.825 3.115 9.115 3.345 ;
      RECT 8.825 3.96 9.115 4.19 ;
      RECT 8.825 3.115 9.115 4.19 ;
      RECT 7.905 3.115 8.195 3.345 ;
      RECT 7.905 1.065 8.195 1.295 ;
      RECT 7.905 1.065 8.195 3.345 ;
      RECT 7.445 3.115 7.735 3.345 ;
      RECT 7.445 3.96 7.735 4.19 ;
      RECT 7.445 3.115 7.735 4.19 ;
  END
END safebody__inv_1

END LIBRARY
