# written by no tool, a test case of the characteriser: the outline of widedrive__inv_24, for its area
MACRO widedrive__inv_24
  CLASS CORE ;
  SIZE 8.280 BY 5.440 ;
END widedrive__inv_24
