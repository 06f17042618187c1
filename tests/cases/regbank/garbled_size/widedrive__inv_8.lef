# written by no tool, a deliberate test case: plan/widedrive__inv_8.lef with a letter O typed for the last 0 of its width
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_8
  CLASS CORE ;
  FOREIGN widedrive__inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.76O BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
END widedrive__inv_8

END LIBRARY
