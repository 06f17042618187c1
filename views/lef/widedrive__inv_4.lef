# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_4
  CLASS CORE ;
  FOREIGN widedrive__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.400 1.075 1.650 1.325 ;
      LAYER met1 ;
        RECT 1.035 1.045 1.385 1.335 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
        RECT 0.000 5.200 2.300 5.680 ;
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
        RECT -0.190 1.305 2.490 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.695 0.435 0.865 0.765 ;
        RECT 0.695 4.675 0.865 5.005 ;
        RECT 0.695 1.495 0.865 3.945 ;
        RECT 1.615 0.435 1.785 0.765 ;
        RECT 1.615 1.495 1.785 2.645 ;
        RECT 0.605 1.785 0.865 1.955 ;
      LAYER met1 ;
        RECT 0.665 0.455 0.895 1.705 ;
        RECT 0.665 3.735 0.895 4.985 ;
        RECT 1.585 0.455 1.815 1.705 ;
        RECT 0.635 1.475 1.845 1.705 ;
        RECT 0.635 3.735 0.925 3.965 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 5.355 2.300 5.525 ;
      RECT 0.265 0.000 0.435 0.765 ;
      RECT 0.265 4.675 0.435 5.440 ;
      RECT 0.265 1.875 0.435 3.565 ;
      RECT 1.125 0.000 1.295 0.765 ;
      RECT 1.125 4.675 1.295 5.440 ;
      RECT 1.125 1.875 1.295 3.565 ;
      RECT 0.000 2.635 0.525 2.805 ;
      RECT 1.035 2.635 1.445 2.805 ;
      RECT 1.955 2.635 2.300 2.805 ;
    LAYER met1 ;
      RECT 0.235 0.000 0.465 0.745 ;
      RECT 0.235 4.695 0.465 5.440 ;
      RECT 0.235 1.850 0.465 2.720 ;
      RECT 0.235 2.720 0.465 3.590 ;
      RECT 1.095 0.000 1.325 0.745 ;
      RECT 1.095 4.695 1.325 5.440 ;
      RECT 1.095 1.850 1.325 2.720 ;
      RECT 1.095 2.720 1.325 3.590 ;
  END
END widedrive__inv_4

END LIBRARY
