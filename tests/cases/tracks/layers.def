VERSION 5.8 ;
DESIGN layers ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 7560 ) ;
TRACKS Y 0 DO 19 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 25 STEP 480 LAYER Metal2 ;
COMPONENTS 5 ;
    - metal1 metal1_reached + PLACED ( 0 0 ) N ;
    - metal2 metal2_reached + PLACED ( 2400 0 ) N ;
    - both both_reached + PLACED ( 4800 0 ) N ;
    - neither neither_reached + PLACED ( 7200 0 ) N ;
    - metal3 metal3_only + PLACED ( 9600 0 ) N ;
END COMPONENTS
END DESIGN
