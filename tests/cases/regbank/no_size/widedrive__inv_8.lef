# written by no tool, a deliberate test case: plan/widedrive__inv_8.lef without its SIZE line
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_8
  CLASS CORE ;
  FOREIGN widedrive__inv_8 ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
END widedrive__inv_8

END LIBRARY
