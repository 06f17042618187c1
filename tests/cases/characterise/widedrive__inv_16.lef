# written by no tool, a test case of the characteriser: the outline of widedrive__inv_16, for its area
MACRO widedrive__inv_16
  CLASS CORE ;
  SIZE 5.060 BY 5.440 ;
END widedrive__inv_16
