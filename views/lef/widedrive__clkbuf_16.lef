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
        RECT 0.145 1.075 0.485 1.325 ;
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
        RECT 2.105 0.415 2.275 0.745 ;
        RECT 2.105 4.695 2.275 5.025 ;
        RECT 2.105 1.495 2.275 3.945 ;
        RECT 2.965 0.415 3.135 0.745 ;
        RECT 2.965 4.695 3.135 5.025 ;
        RECT 2.965 1.495 3.135 3.945 ;
        RECT 3.825 0.415 3.995 0.745 ;
        RECT 3.825 4.695 3.995 5.025 ;
        RECT 3.825 1.495 3.995 3.945 ;
        RECT 4.685 0.415 4.855 0.745 ;
        RECT 4.685 4.695 4.855 5.025 ;
        RECT 4.685 1.495 4.855 3.945 ;
        RECT 2.905 1.785 3.135 1.955 ;
      LAYER met1 ;
        RECT 2.075 0.435 2.305 1.705 ;
        RECT 2.075 3.735 2.305 5.005 ;
        RECT 2.935 0.435 3.165 1.705 ;
        RECT 2.935 3.735 3.165 5.005 ;
        RECT 3.795 0.435 4.025 1.705 ;
        RECT 3.795 3.735 4.025 5.005 ;
        RECT 4.655 0.435 4.885 1.705 ;
        RECT 4.655 3.735 4.885 5.005 ;
        RECT 2.045 1.475 4.915 1.705 ;
        RECT 2.045 3.735 4.915 3.965 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.520 0.085 ;
      RECT 0.000 5.355 5.520 5.525 ;
      RECT 0.665 1.075 5.150 1.325 ;
      RECT 0.665 4.115 5.150 4.365 ;
      RECT 0.235 0.000 0.405 0.745 ;
      RECT 0.235 4.695 0.405 5.440 ;
      RECT 0.235 1.535 0.405 3.905 ;
      RECT 1.155 0.000 1.325 0.745 ;
      RECT 1.155 1.635 1.325 2.805 ;
      RECT 1.675 0.000 1.845 0.745 ;
      RECT 1.675 4.695 1.845 5.440 ;
      RECT 1.675 1.535 1.845 3.905 ;
      RECT 2.535 0.000 2.705 0.745 ;
      RECT 2.535 4.695 2.705 5.440 ;
      RECT 2.535 1.535 2.705 3.905 ;
      RECT 3.395 0.000 3.565 0.745 ;
      RECT 3.395 4.695 3.565 5.440 ;
      RECT 3.395 1.535 3.565 3.905 ;
      RECT 4.255 0.000 4.425 0.745 ;
      RECT 4.255 4.695 4.425 5.440 ;
      RECT 4.255 1.535 4.425 3.905 ;
      RECT 5.115 0.000 5.285 0.745 ;
      RECT 5.115 4.695 5.285 5.440 ;
      RECT 5.115 1.535 5.285 3.905 ;
      RECT 0.665 0.415 0.835 5.025 ;
      RECT 0.000 2.635 0.495 2.805 ;
      RECT 1.005 2.635 1.935 2.805 ;
      RECT 2.445 2.635 2.795 2.805 ;
      RECT 3.305 2.635 3.655 2.805 ;
      RECT 4.165 2.635 4.515 2.805 ;
      RECT 5.025 2.635 5.520 2.805 ;
    LAYER met1 ;
      RECT 0.205 0.000 0.435 0.725 ;
      RECT 0.205 4.715 0.435 5.440 ;
      RECT 1.125 0.000 1.355 0.725 ;
      RECT 1.645 0.000 1.875 0.725 ;
      RECT 1.645 4.715 1.875 5.440 ;
      RECT 2.505 0.000 2.735 0.725 ;
      RECT 2.505 4.715 2.735 5.440 ;
      RECT 3.365 0.000 3.595 0.725 ;
      RECT 3.365 4.715 3.595 5.440 ;
      RECT 4.225 0.000 4.455 0.725 ;
      RECT 4.225 4.715 4.455 5.440 ;
      RECT 5.085 0.000 5.315 0.725 ;
      RECT 5.085 4.715 5.315 5.440 ;
  END
END widedrive__clkbuf_16

END LIBRARY
