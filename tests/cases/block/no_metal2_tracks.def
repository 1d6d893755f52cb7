VERSION 5.8 ;
DESIGN no_metal2_tracks ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 15120 ) ;
TRACKS Y 0 DO 37 STEP 420 LAYER Metal1 ;
TRACKS Y 210 DO 36 STEP 420 LAYER Metal2 ;
COMPONENTS 1 ;
    - inv gorse_inv_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
