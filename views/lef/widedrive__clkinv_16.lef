# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__clkinv_16
  CLASS CORE ;
  FOREIGN widedrive__clkinv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.400 1.075 3.740 1.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
        RECT 0.000 5.200 4.140 5.680 ;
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
        RECT -0.190 1.305 4.330 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.695 0.415 0.865 0.745 ;
        RECT 0.695 4.695 0.865 5.025 ;
        RECT 0.695 1.495 0.865 3.945 ;
        RECT 1.555 0.415 1.725 0.745 ;
        RECT 1.555 4.695 1.725 5.025 ;
        RECT 1.555 1.495 1.725 3.945 ;
        RECT 2.415 0.415 2.585 0.745 ;
        RECT 2.415 4.695 2.585 5.025 ;
        RECT 2.415 1.495 2.585 3.945 ;
        RECT 3.275 0.415 3.445 0.745 ;
        RECT 3.275 4.695 3.445 5.025 ;
        RECT 3.275 1.495 3.445 3.945 ;
        RECT 1.525 1.785 1.725 1.955 ;
      LAYER met1 ;
        RECT 0.665 0.435 0.895 1.705 ;
        RECT 0.665 3.735 0.895 5.005 ;
        RECT 1.525 0.435 1.755 1.705 ;
        RECT 1.525 3.735 1.755 5.005 ;
        RECT 2.385 0.435 2.615 1.705 ;
        RECT 2.385 3.735 2.615 5.005 ;
        RECT 3.245 0.435 3.475 1.705 ;
        RECT 3.245 3.735 3.475 5.005 ;
        RECT 0.635 1.475 3.505 1.705 ;
        RECT 0.635 3.735 3.505 3.965 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 5.355 4.140 5.525 ;
      RECT 0.400 4.115 3.740 4.365 ;
      RECT 0.265 0.000 0.435 0.745 ;
      RECT 0.265 4.695 0.435 5.440 ;
      RECT 0.265 1.535 0.435 3.905 ;
      RECT 1.125 0.000 1.295 0.745 ;
      RECT 1.125 4.695 1.295 5.440 ;
      RECT 1.125 1.535 1.295 3.905 ;
      RECT 1.985 0.000 2.155 0.745 ;
      RECT 1.985 4.695 2.155 5.440 ;
      RECT 1.985 1.535 2.155 3.905 ;
      RECT 2.845 0.000 3.015 0.745 ;
      RECT 2.845 4.695 3.015 5.440 ;
      RECT 2.845 1.535 3.015 3.905 ;
      RECT 3.705 0.000 3.875 0.745 ;
      RECT 3.705 4.695 3.875 5.440 ;
      RECT 3.705 1.535 3.875 3.905 ;
      RECT 0.000 2.635 0.525 2.805 ;
      RECT 1.035 2.635 1.385 2.805 ;
      RECT 1.895 2.635 2.245 2.805 ;
      RECT 2.755 2.635 3.105 2.805 ;
      RECT 3.615 2.635 4.140 2.805 ;
    LAYER met1 ;
      RECT 0.235 0.000 0.465 0.725 ;
      RECT 0.235 4.715 0.465 5.440 ;
      RECT 1.095 0.000 1.325 0.725 ;
      RECT 1.095 4.715 1.325 5.440 ;
      RECT 1.955 0.000 2.185 0.725 ;
      RECT 1.955 4.715 2.185 5.440 ;
      RECT 2.815 0.000 3.045 0.725 ;
      RECT 2.815 4.715 3.045 5.440 ;
      RECT 3.675 0.000 3.905 0.725 ;
      RECT 3.675 4.715 3.905 5.440 ;
  END
END widedrive__clkinv_16

END LIBRARY
