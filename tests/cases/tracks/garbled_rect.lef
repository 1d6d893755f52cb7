# The spine with a Metal2 RECT one number short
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
        RECT 0.100 3.680 2.300 ;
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

END LIBRARY
