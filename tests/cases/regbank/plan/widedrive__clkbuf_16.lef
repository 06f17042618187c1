# written by no tool, a test case of block/make_regbank.py: widedrive__clkbuf_16 12 sites wide, a made-up width within the plan's range, with no pins
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__clkbuf_16
  CLASS CORE ;
  FOREIGN widedrive__clkbuf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
END widedrive__clkbuf_16

END LIBRARY
