# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_24
  CLASS CORE ;
  FOREIGN widedrive__inv_24 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.490 1.075 7.330 1.325 ;
      LAYER met1 ;
        RECT 3.705 1.045 4.055 1.335 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
        RECT 0.000 5.200 7.820 5.680 ;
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
        RECT -0.190 1.305 8.010 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.785 0.435 0.955 0.765 ;
        RECT 0.785 4.675 0.955 5.005 ;
        RECT 0.785 1.495 0.955 3.945 ;
        RECT 1.645 0.435 1.815 0.765 ;
        RECT 1.645 4.675 1.815 5.005 ;
        RECT 1.645 1.495 1.815 3.945 ;
        RECT 2.505 0.435 2.675 0.765 ;
        RECT 2.505 4.675 2.675 5.005 ;
        RECT 2.505 1.495 2.675 3.945 ;
        RECT 3.365 0.435 3.535 0.765 ;
        RECT 3.365 4.675 3.535 5.005 ;
        RECT 3.365 1.495 3.535 3.945 ;
        RECT 4.225 0.435 4.395 0.765 ;
        RECT 4.225 4.675 4.395 5.005 ;
        RECT 4.225 1.495 4.395 3.945 ;
        RECT 5.085 0.435 5.255 0.765 ;
        RECT 5.085 4.675 5.255 5.005 ;
        RECT 5.085 1.495 5.255 3.945 ;
        RECT 5.945 0.435 6.115 0.765 ;
        RECT 5.945 4.675 6.115 5.005 ;
        RECT 5.945 1.495 6.115 3.945 ;
        RECT 6.805 0.435 6.975 0.765 ;
        RECT 6.805 4.675 6.975 5.005 ;
        RECT 6.805 1.495 6.975 3.945 ;
        RECT 4.225 1.785 4.455 1.955 ;
      LAYER met1 ;
        RECT 0.755 0.455 0.985 1.705 ;
        RECT 0.755 3.735 0.985 4.985 ;
        RECT 1.615 0.455 1.845 1.705 ;
        RECT 1.615 3.735 1.845 4.985 ;
        RECT 2.475 0.455 2.705 1.705 ;
        RECT 2.475 3.735 2.705 4.985 ;
        RECT 3.335 0.455 3.565 1.705 ;
        RECT 3.335 3.735 3.565 4.985 ;
        RECT 4.195 0.455 4.425 1.705 ;
        RECT 4.195 3.735 4.425 4.985 ;
        RECT 5.055 0.455 5.285 1.705 ;
        RECT 5.055 3.735 5.285 4.985 ;
        RECT 5.915 0.455 6.145 1.705 ;
        RECT 5.915 3.735 6.145 4.985 ;
        RECT 6.775 0.455 7.005 1.705 ;
        RECT 6.775 3.735 7.005 4.985 ;
        RECT 0.725 1.475 7.035 1.705 ;
        RECT 0.725 3.735 7.035 3.965 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.820 0.085 ;
      RECT 0.000 5.355 7.820 5.525 ;
      RECT 0.355 0.000 0.525 0.765 ;
      RECT 0.355 4.675 0.525 5.440 ;
      RECT 0.355 2.045 0.525 3.395 ;
      RECT 1.215 0.000 1.385 0.765 ;
      RECT 1.215 4.675 1.385 5.440 ;
      RECT 1.215 2.045 1.385 3.395 ;
      RECT 2.075 0.000 2.245 0.765 ;
      RECT 2.075 4.675 2.245 5.440 ;
      RECT 2.075 2.045 2.245 3.395 ;
      RECT 2.935 0.000 3.105 0.765 ;
      RECT 2.935 4.675 3.105 5.440 ;
      RECT 2.935 2.045 3.105 3.395 ;
      RECT 3.795 0.000 3.965 0.765 ;
      RECT 3.795 4.675 3.965 5.440 ;
      RECT 3.795 2.045 3.965 3.395 ;
      RECT 4.655 0.000 4.825 0.765 ;
      RECT 4.655 4.675 4.825 5.440 ;
      RECT 4.655 2.045 4.825 3.395 ;
      RECT 5.515 0.000 5.685 0.765 ;
      RECT 5.515 4.675 5.685 5.440 ;
      RECT 5.515 2.045 5.685 3.395 ;
      RECT 6.375 0.000 6.545 0.765 ;
      RECT 6.375 4.675 6.545 5.440 ;
      RECT 6.375 2.045 6.545 3.395 ;
      RECT 7.295 0.000 7.465 0.765 ;
      RECT 7.295 1.995 7.465 2.805 ;
      RECT 0.000 2.635 0.615 2.805 ;
      RECT 1.125 2.635 1.475 2.805 ;
      RECT 1.985 2.635 2.335 2.805 ;
      RECT 2.845 2.635 3.195 2.805 ;
      RECT 3.705 2.635 4.055 2.805 ;
      RECT 4.565 2.635 4.915 2.805 ;
      RECT 5.425 2.635 5.775 2.805 ;
      RECT 6.285 2.635 6.635 2.805 ;
      RECT 7.145 2.635 7.820 2.805 ;
    LAYER met1 ;
      RECT 0.325 0.000 0.555 0.745 ;
      RECT 0.325 4.695 0.555 5.440 ;
      RECT 1.185 0.000 1.415 0.745 ;
      RECT 1.185 4.695 1.415 5.440 ;
      RECT 2.045 0.000 2.275 0.745 ;
      RECT 2.045 4.695 2.275 5.440 ;
      RECT 2.905 0.000 3.135 0.745 ;
      RECT 2.905 4.695 3.135 5.440 ;
      RECT 3.765 0.000 3.995 0.745 ;
      RECT 3.765 4.695 3.995 5.440 ;
      RECT 4.625 0.000 4.855 0.745 ;
      RECT 4.625 4.695 4.855 5.440 ;
      RECT 5.485 0.000 5.715 0.745 ;
      RECT 5.485 4.695 5.715 5.440 ;
      RECT 6.345 0.000 6.575 0.745 ;
      RECT 6.345 4.695 6.575 5.440 ;
      RECT 7.265 0.000 7.495 0.745 ;
  END
END widedrive__inv_24

END LIBRARY
