# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__clkbuf_16
  CLASS CORE ;
  FOREIGN widedrive__clkbuf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.075 0.515 1.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
        RECT 0.000 5.200 5.520 5.680 ;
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
        RECT -0.190 1.305 5.710 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.415 2.245 0.745 ;
        RECT 2.075 4.695 2.245 5.025 ;
        RECT 2.075 1.495 2.245 3.945 ;
        RECT 2.935 0.415 3.105 0.745 ;
        RECT 2.935 4.695 3.105 5.025 ;
        RECT 2.935 1.495 3.105 3.945 ;
        RECT 3.795 0.415 3.965 0.745 ;
        RECT 3.795 4.695 3.965 5.025 ;
        RECT 3.795 1.495 3.965 3.945 ;
        RECT 4.655 0.415 4.825 0.745 ;
        RECT 4.655 4.695 4.825 5.025 ;
        RECT 4.655 1.495 4.825 3.945 ;
        RECT 2.905 1.785 3.105 1.955 ;
      LAYER met1 ;
        RECT 2.045 0.435 2.275 1.705 ;
        RECT 2.045 3.735 2.275 5.005 ;
        RECT 2.905 0.435 3.135 1.705 ;
        RECT 2.905 3.735 3.135 5.005 ;
        RECT 3.765 0.435 3.995 1.705 ;
        RECT 3.765 3.735 3.995 5.005 ;
        RECT 4.625 0.435 4.855 1.705 ;
        RECT 4.625 3.735 4.855 5.005 ;
        RECT 2.015 1.475 4.885 1.705 ;
        RECT 2.015 3.735 4.885 3.965 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.520 0.085 ;
      RECT 0.000 5.355 5.520 5.525 ;
      RECT 0.695 1.075 5.120 1.325 ;
      RECT 0.695 4.115 5.120 4.365 ;
      RECT 0.265 0.000 0.435 0.745 ;
      RECT 0.265 4.695 0.435 5.440 ;
      RECT 0.265 1.705 0.435 3.735 ;
      RECT 1.125 0.000 1.295 0.745 ;
      RECT 1.125 4.695 1.295 5.440 ;
      RECT 1.125 1.705 1.295 3.735 ;
      RECT 1.645 0.000 1.815 0.745 ;
      RECT 1.645 4.695 1.815 5.440 ;
      RECT 1.645 1.535 1.815 3.905 ;
      RECT 2.505 0.000 2.675 0.745 ;
      RECT 2.505 4.695 2.675 5.440 ;
      RECT 2.505 1.535 2.675 3.905 ;
      RECT 3.365 0.000 3.535 0.745 ;
      RECT 3.365 4.695 3.535 5.440 ;
      RECT 3.365 1.535 3.535 3.905 ;
      RECT 4.225 0.000 4.395 0.745 ;
      RECT 4.225 4.695 4.395 5.440 ;
      RECT 4.225 1.535 4.395 3.905 ;
      RECT 5.085 1.535 5.255 3.905 ;
      RECT 0.695 0.415 0.865 5.025 ;
      RECT 0.000 2.635 0.525 2.805 ;
      RECT 1.035 2.635 1.905 2.805 ;
      RECT 2.415 2.635 2.765 2.805 ;
      RECT 3.275 2.635 3.625 2.805 ;
      RECT 4.135 2.635 4.485 2.805 ;
      RECT 4.995 2.635 5.520 2.805 ;
    LAYER met1 ;
      RECT 0.235 0.000 0.465 0.725 ;
      RECT 0.235 4.715 0.465 5.440 ;
      RECT 1.095 0.000 1.325 0.725 ;
      RECT 1.095 4.715 1.325 5.440 ;
      RECT 1.615 0.000 1.845 0.725 ;
      RECT 1.615 4.715 1.845 5.440 ;
      RECT 2.475 0.000 2.705 0.725 ;
      RECT 2.475 4.715 2.705 5.440 ;
      RECT 3.335 0.000 3.565 0.725 ;
      RECT 3.335 4.715 3.565 5.440 ;
      RECT 4.195 0.000 4.425 0.725 ;
      RECT 4.195 4.715 4.425 5.440 ;
  END
END widedrive__clkbuf_16

END LIBRARY
