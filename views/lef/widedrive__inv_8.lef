# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_8
  CLASS CORE ;
  FOREIGN widedrive__inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.325 1.075 2.495 1.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
        RECT 0.000 5.200 3.220 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 0.435 0.925 0.765 ;
        RECT 0.515 4.675 0.925 5.005 ;
        RECT 0.515 1.495 0.925 3.945 ;
        RECT 1.435 0.435 1.845 0.765 ;
        RECT 1.435 4.675 1.845 5.005 ;
        RECT 1.435 1.495 1.845 3.945 ;
        RECT 2.355 0.435 2.765 0.765 ;
        RECT 2.355 4.675 2.765 5.005 ;
        RECT 2.355 1.495 2.765 3.945 ;
      LAYER met1 ;
        RECT 0.605 0.455 0.835 2.340 ;
        RECT 0.605 3.100 0.835 4.985 ;
        RECT 1.525 0.455 1.755 2.340 ;
        RECT 1.525 3.100 1.755 4.985 ;
        RECT 2.445 0.455 2.675 2.340 ;
        RECT 2.445 3.100 2.675 4.985 ;
        RECT 0.605 2.050 2.675 2.340 ;
        RECT 0.605 3.100 2.675 3.390 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 5.355 3.220 5.525 ;
      RECT 0.325 4.115 2.495 4.365 ;
      RECT 0.175 0.000 0.345 0.765 ;
      RECT 0.175 4.675 0.345 5.440 ;
      RECT 0.175 2.045 0.345 3.395 ;
      RECT 1.095 0.000 1.265 0.765 ;
      RECT 1.095 4.675 1.265 5.440 ;
      RECT 1.095 2.045 1.265 3.395 ;
      RECT 2.015 0.000 2.185 0.765 ;
      RECT 2.015 4.675 2.185 5.440 ;
      RECT 2.015 2.045 2.185 3.395 ;
      RECT 0.000 2.635 0.345 2.805 ;
      RECT 1.095 2.635 1.265 2.805 ;
      RECT 2.015 2.635 2.185 2.805 ;
  END
END widedrive__inv_8

END LIBRARY
