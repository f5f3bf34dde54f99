VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# Written by safebody.views.lef from the cell's layout; do not edit.

MACRO safebody__xnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN safebody__xnor2_1 0 0 ;
  SIZE 21.16 BY 10.88 ;
  SYMMETRY Y ;
  SITE safebody ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.265 3.99 10.435 4.41 ;
        RECT 13.025 3.99 13.195 4.41 ;
        RECT 10.265 3.485 13.195 3.655 ;
      LAYER met1 ;
        RECT 10.205 3.455 10.495 3.685 ;
        RECT 10.205 3.96 10.495 4.19 ;
        RECT 10.205 3.455 10.495 4.19 ;
        RECT 12.965 3.455 13.255 3.685 ;
        RECT 12.965 3.96 13.255 4.19 ;
        RECT 12.965 3.455 13.255 4.19 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 3.99 6.755 4.41 ;
        RECT 9.345 3.99 9.515 4.41 ;
        RECT 6.585 3.485 9.515 3.655 ;
      LAYER met1 ;
        RECT 6.525 3.455 6.815 3.685 ;
        RECT 6.525 3.96 6.815 4.19 ;
        RECT 6.525 3.455 6.815 4.19 ;
        RECT 9.285 3.455 9.575 3.685 ;
        RECT 9.285 3.96 9.575 4.19 ;
        RECT 9.285 3.455 9.575 4.19 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 3.99 14.575 7.635 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 6.125 5.355 6.295 7.635 ;
        RECT 7.965 5.355 8.135 7.635 ;
        RECT 11.645 5.355 11.815 7.635 ;
        RECT 13.485 5.355 13.655 7.635 ;
        RECT 15.325 5.355 15.495 7.255 ;
      LAYER met1 ;
        RECT 0 5.2 21.16 5.68 ;
        RECT 6.065 5.325 6.355 5.555 ;
        RECT 7.905 5.325 8.195 5.555 ;
        RECT 11.585 5.325 11.875 5.555 ;
        RECT 13.425 5.325 13.715 5.555 ;
        RECT 15.265 5.325 15.555 5.555 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 6.125 3.99 6.295 4.895 ;
        RECT 8.885 3.99 9.055 4.895 ;
        RECT 13.485 0.36 13.655 0.69 ;
        RECT 13.485 3.99 13.655 4.895 ;
      LAYER met1 ;
        RECT 0 -0.24 21.16 0.24 ;
        RECT 0 10.64 21.16 11.12 ;
        RECT 13.425 0.41 13.715 0.64 ;
        RECT 13.425 0 13.715 0.64 ;
        RECT 6.065 3.96 6.355 4.19 ;
        RECT 6.065 -0.115 6.355 4.19 ;
        RECT 8.825 3.96 9.115 4.19 ;
        RECT 8.825 -0.115 9.115 4.19 ;
        RECT 13.425 3.96 13.715 4.19 ;
        RECT 13.425 -0.115 13.715 4.19 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 7.045 3.99 7.215 7.635 ;
      RECT 7.965 3.99 8.135 4.895 ;
      RECT 9.805 4.565 9.975 4.895 ;
      RECT 10.725 3.99 10.895 4.895 ;
      RECT 11.645 3.99 11.815 4.895 ;
      RECT 12.565 3.99 12.735 7.635 ;
      RECT 8.885 6.965 9.055 8.295 ;
      RECT 9.805 6.965 9.975 8.295 ;
      RECT 10.725 6.965 10.895 8.295 ;
      RECT 16.245 3.99 16.415 7.255 ;
      RECT 15.325 0.36 15.495 1.265 ;
      RECT 8.425 3.99 8.595 4.41 ;
      RECT 11.185 3.99 11.355 4.41 ;
      RECT 13.945 3.99 14.115 4.41 ;
      RECT 15.785 3.99 15.955 4.41 ;
      RECT 14.405 0.845 14.575 1.265 ;
      RECT 12.105 3.99 12.275 5.58 ;
      RECT 14.865 3.99 15.035 8.295 ;
      RECT 11.185 2.465 12.735 2.635 ;
      RECT 7.045 3.145 8.595 3.315 ;
      RECT 7.965 2.805 11.815 2.975 ;
      RECT 12.105 2.805 16.415 2.975 ;
      RECT 10.725 3.145 15.955 3.315 ;
      RECT 8.885 10.285 10.895 10.455 ;
      RECT 9.805 9.945 15.035 10.115 ;
    LAYER met1 ;
      RECT 8.365 3.115 8.655 3.345 ;
      RECT 8.365 3.96 8.655 4.19 ;
      RECT 8.365 3.115 8.655 4.19 ;
      RECT 11.125 2.435 11.415 2.665 ;
      RECT 11.125 3.96 11.415 4.19 ;
      RECT 11.125 2.435 11.415 4.19 ;
      RECT 13.885 3.115 14.175 3.345 ;
      RECT 13.885 3.96 14.175 4.19 ;
      RECT 13.885 3.115 14.175 4.19 ;
      RECT 15.725 3.115 16.015 3.345 ;
      RECT 15.725 3.96 16.015 4.19 ;
      RECT 15.725 3.115 16.015 4.19 ;
      RECT 16.185 2.775 16.475 3.005 ;
      RECT 16.185 3.96 16.475 4.19 ;
      RECT 16.185 2.775 16.475 4.19 ;
      RECT 6.985 3.115 7.275 3.345 ;
      RECT 6.985 3.96 7.275 4.19 ;
      RECT 6.985 3.115 7.275 4.19 ;
      RECT 7.905 2.775 8.195 3.005 ;
      RECT 7.905 3.96 8.195 4.19 ;
      RECT 7.905 2.775 8.195 4.19 ;
      RECT 10.665 3.115 10.955 3.345 ;
      RECT 10.665 3.96 10.955 4.19 ;
      RECT 10.665 3.115 10.955 4.19 ;
      RECT 11.585 2.775 11.875 3.005 ;
      RECT 11.585 3.96 11.875 4.19 ;
      RECT 11.585 2.775 11.875 4.19 ;
      RECT 12.505 2.435 12.795 2.665 ;
      RECT 12.505 3.96 12.795 4.19 ;
      RECT 12.505 2.435 12.795 4.19 ;
      RECT 15.265 2.775 15.555 3.005 ;
      RECT 15.265 1.065 15.555 1.295 ;
      RECT 15.265 1.065 15.555 3.005 ;
      RECT 14.345 3.115 14.635 3.345 ;
      RECT 14.345 1.065 14.635 1.295 ;
      RECT 14.345 1.065 14.635 3.345 ;
      RECT 12.045 2.775 12.335 3.005 ;
      RECT 12.045 3.96 12.335 4.19 ;
      RECT 12.045 2.775 12.335 4.19 ;
      RECT 14.805 3.115 15.095 3.345 ;
      RECT 14.805 3.96 15.095 4.19 ;
      RECT 14.805 3.115 15.095 4.19 ;
      RECT 8.825 10.255 9.115 10.485 ;
      RECT 8.825 8.095 9.115 8.325 ;
      RECT 8.825 8.095 9.115 10.485 ;
      RECT 9.745 9.915 10.035 10.145 ;
      RECT 9.745 8.095 10.035 8.325 ;
      RECT 9.745 8.095 10.035 10.145 ;
      RECT 10.665 10.255 10.955 10.485 ;
      RECT 10.665 8.095 10.955 8.325 ;
      RECT 10.665 8.095 10.955 10.485 ;
      RECT 14.805 9.915 15.095 10.145 ;
      RECT 14.805 8.095 15.095 8.325 ;
      RECT 14.805 8.095 15.095 10.145 ;
  END
END safebody__xnor2_1

END LIBRARY
