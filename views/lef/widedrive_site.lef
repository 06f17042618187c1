# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE widedrive_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END widedrive_dbl

END LIBRARY
