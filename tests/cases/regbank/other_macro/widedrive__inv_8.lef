# written by no tool, a deliberate test case: the file of widedrive__inv_8 holding the MACRO and SIZE of widedrive__inv_4 only
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_4
  CLASS CORE ;
  FOREIGN widedrive__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
END widedrive__inv_4

END LIBRARY
