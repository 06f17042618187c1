# written by no tool, a deliberate test case: plan/widedrive__inv_8.lef 2.800 um wide, not a whole number of 0.46 um sites
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_8
  CLASS CORE ;
  FOREIGN widedrive__inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.800 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
END widedrive__inv_8

END LIBRARY
