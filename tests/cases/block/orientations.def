VERSION 5.8 ;
DESIGN orientations ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12480 15120 ) ;
TRACKS Y 0 DO 37 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 26 STEP 480 LAYER Metal2 ;
COMPONENTS 4 ;
    - inv_n gorse_inv_1 + PLACED ( 0 0 ) N ;
    - inv_fn gorse_inv_1 + PLACED ( 2400 0 ) FN ;
    - maj_fs gorse_maj3_1 + PLACED ( 0 7560 ) FS ;
    - maj_s gorse_maj3_1 + PLACED ( 6240 7560 ) S ;
END COMPONENTS
END DESIGN
