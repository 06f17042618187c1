# written by no tool, a test case of block/make_regbank.py: widedrive__clkbuf_16 made up 23 sites wide, so that with the plan's inv_8 of 6 sites it makes a pair of 29
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__clkbuf_16
  CLASS CORE ;
  FOREIGN widedrive__clkbuf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
END widedrive__clkbuf_16

END LIBRARY
