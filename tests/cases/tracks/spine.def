VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN spine ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 15120 ) ;
ROW ROW_0 gorse_site 0 0 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 gorse_site 0 7560 FS DO 10 BY 1 STEP 480 0 ;
TRACKS Y 0 DO 37 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 10 STEP 480 LAYER Metal2 ;
COMPONENTS 4 ;
    - spine_n spine + PLACED ( 0 0 ) N ;
    - spine_fn spine + PLACED ( 2400 0 ) FN ;
    - spine_fs spine + PLACED ( 0 7560 ) FS ;
    - spine_s spine + PLACED ( 2400 7560 ) S ;
END COMPONENTS
END DESIGN
