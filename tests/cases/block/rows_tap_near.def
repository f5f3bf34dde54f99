# Placement case: inv_1 centre 14.72 um from the tap; input of tests/test_block_rows.py
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 27600 21760 ) ;
ROW row_0 safebody 0 0 N DO 60 BY 1 STEP 460 0 ;
ROW row_1 safebody 0 5440 FS DO 60 BY 1 STEP 460 0 ;
ROW row_2 safebody 0 10880 N DO 60 BY 1 STEP 460 0 ;
ROW row_3 safebody 0 16320 FS DO 60 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - inv safebody__inv_1 + PLACED ( 8280 0 ) N ;
    - tap0 safebody__tap_1 + PLACED ( 0 0 ) N ;
    - tap1 safebody__tap_1 + PLACED ( 0 5440 ) FS ;
END COMPONENTS
END DESIGN
