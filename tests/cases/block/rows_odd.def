# Placement case: three rows; input of tests/test_block_rows.py
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 27600 16320 ) ;
ROW row_0 safebody 0 0 N DO 60 BY 1 STEP 460 0 ;
ROW row_1 safebody 0 5440 FS DO 60 BY 1 STEP 460 0 ;
ROW row_2 safebody 0 10880 N DO 60 BY 1 STEP 460 0 ;
COMPONENTS 1 ;
    - inv safebody__inv_1 + PLACED ( 920 0 ) N ;
END COMPONENTS
END DESIGN
