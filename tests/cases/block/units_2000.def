VERSION 5.8 ;
DESIGN units_2000 ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 19200 30240 ) ;
TRACKS Y 0 DO 37 STEP 840 LAYER Metal1 ;
TRACKS X 480 DO 20 STEP 960 LAYER Metal2 ;
COMPONENTS 2 ;
    - inv gorse_inv_1 + PLACED ( 0 15120 ) S ;
    - maj gorse_maj3_1 + PLACED ( 4800 0 ) N ;
END COMPONENTS
END DESIGN
