VERSION 5.8 ;
DESIGN limits ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19200 7560 ) ;
TRACKS Y 0 DO 19 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 40 STEP 480 LAYER Metal2 ;
COMPONENTS 8 ;
    - landing landing + PLACED ( 0 0 ) N ;
    - upright landing_upright + PLACED ( 2400 0 ) N ;
    - long landing_long + PLACED ( 4800 0 ) N ;
    - short landing_short + PLACED ( 7200 0 ) N ;
    - wide landing_wide + PLACED ( 9600 0 ) N ;
    - thin landing_thin + PLACED ( 12000 0 ) N ;
    - stub stub + PLACED ( 14400 0 ) N ;
    - narrow narrow_spine + PLACED ( 16800 0 ) N ;
END COMPONENTS
END DESIGN
