# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_16
  CLASS CORE ;
  FOREIGN widedrive__inv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.430 1.075 4.630 1.325 ;
      LAYER met1 ;
        RECT 1.925 1.045 2.275 1.335 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
        RECT 0.000 5.200 5.060 5.680 ;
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
        RECT -0.190 1.305 5.250 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.725 0.435 0.895 0.765 ;
        RECT 0.725 4.675 0.895 5.005 ;
        RECT 0.725 1.495 0.895 3.945 ;
        RECT 1.585 0.435 1.755 0.765 ;
        RECT 1.585 4.675 1.755 5.005 ;
        RECT 1.585 1.495 1.755 3.945 ;
        RECT 2.445 0.435 2.615 0.765 ;
        RECT 2.445 4.675 2.615 5.005 ;
        RECT 2.445 1.495 2.615 3.945 ;
        RECT 3.305 0.435 3.475 0.765 ;
        RECT 3.305 4.675 3.475 5.005 ;
        RECT 3.305 1.495 3.475 3.945 ;
        RECT 4.165 0.435 4.335 0.765 ;
        RECT 4.165 4.675 4.335 5.005 ;
        RECT 4.165 1.495 4.335 3.945 ;
        RECT 2.445 1.785 2.615 1.955 ;
      LAYER met1 ;
        RECT 0.695 0.455 0.925 1.705 ;
        RECT 0.695 3.735 0.925 4.985 ;
        RECT 1.555 0.455 1.785 1.705 ;
        RECT 1.555 3.735 1.785 4.985 ;
        RECT 2.415 0.455 2.645 1.705 ;
        RECT 2.415 3.735 2.645 4.985 ;
        RECT 3.275 0.455 3.505 1.705 ;
        RECT 3.275 3.735 3.505 4.985 ;
        RECT 4.135 0.455 4.365 1.705 ;
        RECT 4.135 3.735 4.365 4.985 ;
        RECT 0.665 1.475 4.395 1.705 ;
        RECT 0.665 3.735 4.395 3.965 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 0.000 5.355 5.060 5.525 ;
      RECT 0.295 0.000 0.465 0.765 ;
      RECT 0.295 4.675 0.465 5.440 ;
      RECT 0.295 1.875 0.465 3.565 ;
      RECT 1.155 0.000 1.325 0.765 ;
      RECT 1.155 4.675 1.325 5.440 ;
      RECT 1.155 1.875 1.325 3.565 ;
      RECT 2.015 0.000 2.185 0.765 ;
      RECT 2.015 4.675 2.185 5.440 ;
      RECT 2.015 1.875 2.185 3.565 ;
      RECT 2.875 0.000 3.045 0.765 ;
      RECT 2.875 4.675 3.045 5.440 ;
      RECT 2.875 1.875 3.045 3.565 ;
      RECT 3.735 0.000 3.905 0.765 ;
      RECT 3.735 4.675 3.905 5.440 ;
      RECT 3.735 1.875 3.905 3.565 ;
      RECT 4.595 0.000 4.765 0.765 ;
      RECT 4.595 4.675 4.765 5.440 ;
      RECT 4.595 1.875 4.765 3.565 ;
      RECT 0.000 2.635 0.555 2.805 ;
      RECT 1.065 2.635 1.415 2.805 ;
      RECT 1.925 2.635 2.275 2.805 ;
      RECT 2.785 2.635 3.135 2.805 ;
      RECT 3.645 2.635 3.995 2.805 ;
      RECT 4.505 2.635 5.060 2.805 ;
    LAYER met1 ;
      RECT 0.265 0.000 0.495 0.745 ;
      RECT 0.265 4.695 0.495 5.440 ;
      RECT 1.125 0.000 1.355 0.745 ;
      RECT 1.125 4.695 1.355 5.440 ;
      RECT 1.985 0.000 2.215 0.745 ;
      RECT 1.985 4.695 2.215 5.440 ;
      RECT 2.845 0.000 3.075 0.745 ;
      RECT 2.845 4.695 3.075 5.440 ;
      RECT 3.705 0.000 3.935 0.745 ;
      RECT 3.705 4.695 3.935 5.440 ;
      RECT 4.565 0.000 4.795 0.745 ;
      RECT 4.565 4.695 4.795 5.440 ;
  END
END widedrive__inv_16

END LIBRARY
