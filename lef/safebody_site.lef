VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# Written by safebody.views.lef from the template; do not edit.

SITE safebody
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END safebody

END LIBRARY
