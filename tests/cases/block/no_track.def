VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_track ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 15120 ) ;
ROW ROW_0 gorse_site 0 0 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 gorse_site 0 7560 FS DO 20 BY 1 STEP 480 0 ;
TRACKS X 240 DO 20 STEP 480 LAYER Metal1 ;
TRACKS Y 0 DO 0 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 20 STEP 480 LAYER Metal2 ;
TRACKS Y 210 DO 36 STEP 420 LAYER Metal2 ;
GCELLGRID X 0 DO 3 STEP 4800 ;
GCELLGRID Y 0 DO 3 STEP 7560 ;
VIAS 1 ;
    - Via1_stub + RECT Via1 ( -95 -95 ) ( 95 95 ) ;
END VIAS
COMPONENTS 5 ;
    - inv_n gorse_inv_1 + PLACED ( 0 0 ) N ;
    - maj_n gorse_maj3_1 + SOURCE NETLIST + PLACED ( 2400 0 ) N ;
    - tap_n gorse_tap_1 + SOURCE DIST + FIXED ( 8640 0 ) N ;
    - inv_fs gorse_inv_1 + PLACED ( 0 7560 ) FS ;
    - maj_fs gorse_maj3_1 + FIXED ( 2400 7560 ) FS ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER Metal2 ( -100 0 ) ( 100 200 ) + PLACED ( 240 0 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( inv_n A )
      + ROUTED Metal2 ( 1200 0 ) ( * 2520 ) ;
END NETS
END DESIGN
