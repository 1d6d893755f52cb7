VERSION 5.8 ;
DESIGN moved ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 7560 ) ;
TRACKS Y 0 DO 19 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 10 STEP 480 LAYER Metal2 ;
COMPONENTS 2 ;
    - long landing_long + PLACED ( 5 0 ) N ;
    - landing landing + PLACED ( 2410 0 ) N ;
END COMPONENTS
END DESIGN
