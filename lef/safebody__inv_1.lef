VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# Written by safebody.views.lef from the cell's layout; do not edit.

MACRO safebody__inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN safebody__inv_1 0 0 ;
  SIZE 13.34 BY 10.88 ;
  SYMMETRY Y ;
  SITE safebody ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 3.945 2.615 4.365 ;
        RECT 5.665 3.945 5.835 4.41 ;
        RECT 8.885 3.945 9.055 4.365 ;
        RECT 7.505 0.845 7.675 1.265 ;
        RECT 2.445 3.145 9.055 3.315 ;
      LAYER met1 ;
        RECT 2.385 3.115 2.675 3.345 ;
        RECT 2.385 3.915 2.675 4.145 ;
        RECT 2.385 3.115 2.675 4.145 ;
        RECT 5.605 3.115 5.895 3.345 ;
        RECT 5.605 3.915 5.895 4.145 ;
        RECT 5.605 3.115 5.895 4.145 ;
        RECT 8.825 3.115 9.115 3.345 ;
        RECT 8.825 3.915 9.115 4.145 ;
        RECT 8.825 3.115 9.115 4.145 ;
        RECT 7.445 3.115 7.735 3.345 ;
        RECT 7.445 1.065 7.735 1.295 ;
        RECT 7.445 1.065 7.735 3.345 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 3.945 2.155 5.275 ;
        RECT 6.585 3.945 6.755 4.895 ;
        RECT 1.985 3.485 6.755 3.655 ;
      LAYER met1 ;
        RECT 1.925 3.455 2.215 3.685 ;
        RECT 1.925 3.915 2.215 4.145 ;
        RECT 1.925 3.455 2.215 4.145 ;
        RECT 6.525 3.455 6.815 3.685 ;
        RECT 6.525 3.915 6.815 4.145 ;
        RECT 6.525 3.455 6.815 4.145 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.525 4.605 1.695 5.525 ;
        RECT 9.805 4.565 9.975 5.525 ;
      LAYER met1 ;
        RECT 0 5.2 13.34 5.68 ;
        RECT 1.465 5.325 1.755 5.555 ;
        RECT 9.745 5.325 10.035 5.555 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 6.125 3.945 6.295 4.895 ;
        RECT 6.585 -0.085 6.755 0.69 ;
      LAYER met1 ;
        RECT 0 -0.24 13.34 0.24 ;
        RECT 0 10.64 13.34 11.12 ;
        RECT 6.525 -0.115 6.815 0.115 ;
        RECT 6.065 3.915 6.355 4.145 ;
        RECT 6.065 -0.115 6.355 4.145 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 9.345 3.945 9.515 4.895 ;
      RECT 7.965 0.36 8.135 1.265 ;
      RECT 7.045 3.945 7.215 5.58 ;
      RECT 9.345 3.945 9.515 5.58 ;
      RECT 7.045 3.485 9.515 3.655 ;
    LAYER met1 ;
      RECT 9.285 3.455 9.575 3.685 ;
      RECT 9.285 3.915 9.575 4.145 ;
      RECT 9.285 3.455 9.575 4.145 ;
      RECT 7.905 3.455 8.195 3.685 ;
      RECT 7.905 1.065 8.195 1.295 ;
      RECT 7.905 1.065 8.195 3.685 ;
      RECT 6.985 3.455 7.275 3.685 ;
      RECT 6.985 3.915 7.275 4.145 ;
      RECT 6.985 3.455 7.275 4.145 ;
  END
END safebody__inv_1

END LIBRARY
