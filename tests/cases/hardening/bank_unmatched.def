VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN bank ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 27000 7560 ) ;
COMPONENTS 4 ;
    - strobe0_inv0 gorse_case_inv + PLACED ( 0 0 ) N ;
    - strobe1_inv0 gorse_case_inv + PLACED ( 3600 0 ) FN ;
    - bit gorse_case_tmr + PLACED ( 12000 0 ) N ;
    - spare_inv gorse_case_inv + PLACED ( 22201 0 ) N ;
END COMPONENTS
END DESIGN
