# written by no tool, a test case of block/make_regbank.py: widedrive__inv_8 6 sites wide, a made-up width within the plan's range, with no pins
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_8
  CLASS CORE ;
  FOREIGN widedrive__inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
END widedrive__inv_8

END LIBRARY
