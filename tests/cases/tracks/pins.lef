# Signal pins on Metal2 for the track checks
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE gorse_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END gorse_site

# Metal2 spine joining D across the cell, with the inverter's Y on Metal1
MACRO spine
  CLASS CORE ;
  FOREIGN spine ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 3.680 2.300 3.880 ;
        RECT 0.620 2.000 0.820 3.680 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.510 0.730 1.785 5.860 ;
    END
  END Y
END spine

# Metal2 pins round the track at x 1.2, against the 0.29 by 0.20 Via2 landing
MACRO landing
  CLASS CORE ;
  FOREIGN landing ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.055 3.680 1.345 3.880 ;
    END
  END D
END landing

MACRO landing_upright
  CLASS CORE ;
  FOREIGN landing_upright ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 3.635 1.300 3.925 ;
    END
  END D
END landing_upright

MACRO landing_long
  CLASS CORE ;
  FOREIGN landing_long ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.050 3.680 1.350 3.880 ;
    END
  END D
END landing_long

MACRO landing_short
  CLASS CORE ;
  FOREIGN landing_short ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.060 3.680 1.340 3.880 ;
    END
  END D
END landing_short

MACRO landing_wide
  CLASS CORE ;
  FOREIGN landing_wide ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.055 3.675 1.345 3.885 ;
    END
  END D
END landing_wide

MACRO landing_thin
  CLASS CORE ;
  FOREIGN landing_thin ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.055 3.685 1.345 3.875 ;
    END
  END D
END landing_thin

MACRO stub
  CLASS CORE ;
  FOREIGN stub ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.340 3.500 0.620 4.100 ;
    END
  END D
END stub

MACRO narrow_spine
  CLASS CORE ;
  FOREIGN narrow_spine ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.680 2.400 3.870 ;
    END
  END D
END narrow_spine

# Pins on Metal1 and Metal2, reached through either or neither
MACRO metal1_reached
  CLASS CORE ;
  FOREIGN metal1_reached ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.570 1.310 4.110 ;
      LAYER Metal2 ;
        RECT 0.340 3.500 0.620 4.100 ;
    END
  END D
END metal1_reached

MACRO metal2_reached
  CLASS CORE ;
  FOREIGN metal2_reached ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 1.570 1.300 4.110 ;
      LAYER Metal2 ;
        RECT 1.100 3.500 1.300 4.100 ;
    END
  END D
END metal2_reached

MACRO both_reached
  CLASS CORE ;
  FOREIGN both_reached ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.570 1.310 4.110 ;
      LAYER Metal2 ;
        RECT 1.100 3.500 1.300 4.100 ;
    END
  END D
END both_reached

MACRO neither_reached
  CLASS CORE ;
  FOREIGN neither_reached ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 1.570 1.300 4.110 ;
      LAYER Metal2 ;
        RECT 0.340 3.500 0.620 4.100 ;
    END
  END D
END neither_reached

MACRO metal3_only
  CLASS CORE ;
  FOREIGN metal3_only ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.680 2.400 3.880 ;
    END
  END D
END metal3_only

END LIBRARY
