# Placement case: the bottom row is MX; input of tests/test_block_rows.py
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 27600 21760 ) ;
ROW row_0 safebody 0 0 FS DO 60 BY 1 STEP 460 0 ;
ROW row_1 safebody 0 5440 N DO 60 BY 1 STEP 460 0 ;
ROW row_2 safebody 0 10880 FS DO 60 BY 1 STEP 460 0 ;
ROW row_3 safebody 0 16320 N DO 60 BY 1 STEP 460 0 ;
COMPONENTS 1 ;
    - inv safebody__inv_1 + PLACED ( 920 5440 ) N ;
END COMPONENTS
END DESIGN
