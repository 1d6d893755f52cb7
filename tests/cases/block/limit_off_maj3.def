VERSION 5.8 ;
DESIGN limit_off_maj3 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 15120 ) ;
TRACKS Y 0 DO 37 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 20 STEP 480 LAYER Metal2 ;
COMPONENTS 1 ;
    - maj gorse_maj3_1 + PLACED ( 2401 0 ) N ;
END COMPONENTS
END DESIGN
