# The inverter of lef/gorse.lef alone
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE gorse_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END gorse_site

MACRO gorse_inv_1
  CLASS CORE ;
  FOREIGN gorse_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE gorse_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.085000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.570 1.310 4.110 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.884000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.510 0.730 1.785 5.860 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.330 2.400 7.710 ;
        RECT 0.730 4.240 0.890 6.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.705 0.150 0.865 1.330 ;
        RECT 0.000 -0.150 2.400 0.150 ;
    END
  END VSS
END gorse_inv_1
