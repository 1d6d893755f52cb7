# Outlines of the cells of the bank drawn by tests/cases/hardening/draw.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gorse_case_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.600 BY 7.560 ;
END gorse_case_inv

MACRO gorse_case_tmr
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 7.560 ;
END gorse_case_tmr

END LIBRARY
