VERSION 5.8 ;
DESIGN limit_on ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 15120 ) ;
TRACKS Y 0 DO 37 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 20 STEP 480 LAYER Metal2 ;
COMPONENTS 2 ;
    - inv gorse_inv_1 + PLACED ( 5 0 ) N ;
    - maj gorse_maj3_1 + PLACED ( 2400 7560 ) FN ;
END COMPONENTS
END DESIGN
