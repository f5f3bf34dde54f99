VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# Written by safebody.views.lef from the cell's layout; do not edit.

MACRO safebody__gt1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN safebody__gt1_1 0 0 ;
  SIZE 17.48 BY 10.88 ;
  SYMMETRY Y ;
  SITE safebody ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 3.99 8.595 4.41 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 3.99 6.755 4.41 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.725 3.99 10.895 7.635 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 7.045 5.355 7.215 7.635 ;
        RECT 8.885 5.355 9.055 7.635 ;
        RECT 9.805 5.355 9.975 7.635 ;
        RECT 11.645 5.355 11.815 7.255 ;
      LAYER met1 ;
        RECT 0 5.2 17.48 5.68 ;
        RECT 6.985 5.325 7.275 5.555 ;
        RECT 8.825 5.325 9.115 5.555 ;
        RECT 9.745 5.325 10.035 5.555 ;
        RECT 11.585 5.325 11.875 5.555 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 7.045 3.99 7.215 4.895 ;
        RECT 9.805 0.36 9.975 0.69 ;
        RECT 9.805 3.99 9.975 4.895 ;
      LAYER met1 ;
        RECT 0 -0.24 17.48 0.24 ;
        RECT 0 10.64 17.48 11.12 ;
        RECT 9.745 0.41 10.035 0.64 ;
        RECT 9.745 0 10.035 0.64 ;
        RECT 6.985 3.96 7.275 4.19 ;
        RECT 6.985 -0.115 7.275 4.19 ;
        RECT 9.745 3.96 10.035 4.19 ;
        RECT 9.745 -0.115 10.035 4.19 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 6.125 3.99 6.295 7.635 ;
      RECT 7.965 4.565 8.135 4.895 ;
      RECT 8.885 3.99 9.055 4.895 ;
      RECT 7.965 6.965 8.135 8.295 ;
      RECT 12.565 3.99 12.735 7.255 ;
      RECT 11.645 0.36 11.815 1.265 ;
      RECT 7.505 3.99 7.675 4.41 ;
      RECT 10.265 3.99 10.435 4.41 ;
      RECT 12.105 3.99 12.275 4.41 ;
      RECT 10.725 0.845 10.895 1.265 ;
      RECT 9.345 3.99 9.515 5.58 ;
      RECT 11.185 3.99 11.355 8.295 ;
      RECT 6.125 3.485 7.675 3.655 ;
      RECT 9.345 3.145 12.735 3.315 ;
      RECT 8.885 3.485 12.275 3.655 ;
      RECT 7.965 10.285 11.355 10.455 ;
    LAYER met1 ;
      RECT 7.445 3.455 7.735 3.685 ;
      RECT 7.445 3.96 7.735 4.19 ;
      RECT 7.445 3.455 7.735 4.19 ;
      RECT 10.205 3.455 10.495 3.685 ;
      RECT 10.205 3.96 10.495 4.19 ;
      RECT 10.205 3.455 10.495 4.19 ;
      RECT 12.045 3.455 12.335 3.685 ;
      RECT 12.045 3.96 12.335 4.19 ;
      RECT 12.045 3.455 12.335 4.19 ;
      RECT 12.505 3.115 12.795 3.345 ;
      RECT 12.505 3.96 12.795 4.19 ;
      RECT 12.505 3.115 12.795 4.19 ;
      RECT 6.065 3.455 6.355 3.685 ;
      RECT 6.065 3.96 6.355 4.19 ;
      RECT 6.065 3.455 6.355 4.19 ;
      RECT 8.825 3.455 9.115 3.685 ;
      RECT 8.825 3.96 9.115 4.19 ;
      RECT 8.825 3.455 9.115 4.19 ;
      RECT 11.585 3.115 11.875 3.345 ;
      RECT 11.585 1.065 11.875 1.295 ;
      RECT 11.585 1.065 11.875 3.345 ;
      RECT 10.665 3.455 10.955 3.685 ;
      RECT 10.665 1.065 10.955 1.295 ;
      RECT 10.665 1.065 10.955 3.685 ;
      RECT 9.285 3.115 9.575 3.345 ;
      RECT 9.285 3.96 9.575 4.19 ;
      RECT 9.285 3.115 9.575 4.19 ;
      RECT 11.125 3.455 11.415 3.685 ;
      RECT 11.125 3.96 11.415 4.19 ;
      RECT 11.125 3.455 11.415 4.19 ;
      RECT 7.905 10.255 8.195 10.485 ;
      RECT 7.905 8.095 8.195 8.325 ;
      RECT 7.905 8.095 8.195 10.485 ;
      RECT 11.125 10.255 11.415 10.485 ;
      RECT 11.125 8.095 11.415 8.325 ;
      RECT 11.125 8.095 11.415 10.485 ;
  END
END safebody__gt1_1

END LIBRARY
