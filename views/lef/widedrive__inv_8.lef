# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__inv_8
  CLASS CORE ;
  FOREIGN widedrive__inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.355 1.075 2.405 1.325 ;
      LAYER met1 ;
        RECT 0.990 1.045 1.340 1.335 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
        RECT 0.000 5.200 2.760 5.680 ;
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
        RECT -0.190 1.305 2.950 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.650 0.435 0.820 0.765 ;
        RECT 0.650 4.675 0.820 5.005 ;
        RECT 0.650 1.495 0.820 3.945 ;
        RECT 1.510 0.435 1.680 0.765 ;
        RECT 1.510 4.675 1.680 5.005 ;
        RECT 1.510 1.495 1.680 3.945 ;
        RECT 2.370 0.435 2.540 0.765 ;
        RECT 2.370 4.675 2.540 5.005 ;
        RECT 2.370 1.495 2.540 3.945 ;
        RECT 1.510 1.785 1.695 1.955 ;
      LAYER met1 ;
        RECT 0.620 0.455 0.850 1.705 ;
        RECT 0.620 3.735 0.850 4.985 ;
        RECT 1.480 0.455 1.710 1.705 ;
        RECT 1.480 3.735 1.710 4.985 ;
        RECT 2.340 0.455 2.570 1.705 ;
        RECT 2.340 3.735 2.570 4.985 ;
        RECT 0.590 1.475 2.600 1.705 ;
        RECT 0.590 3.735 2.600 3.965 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 5.355 2.760 5.525 ;
      RECT 0.220 0.000 0.390 0.765 ;
      RECT 0.220 4.675 0.390 5.440 ;
      RECT 0.220 1.875 0.390 3.565 ;
      RECT 1.080 0.000 1.250 0.765 ;
      RECT 1.080 4.675 1.250 5.440 ;
      RECT 1.080 1.875 1.250 3.565 ;
      RECT 1.940 0.000 2.110 0.765 ;
      RECT 1.940 4.675 2.110 5.440 ;
      RECT 1.940 1.875 2.110 3.565 ;
      RECT 0.000 2.635 0.480 2.805 ;
      RECT 0.990 2.635 1.340 2.805 ;
      RECT 1.850 2.635 2.200 2.805 ;
    LAYER met1 ;
      RECT 0.190 0.000 0.420 0.745 ;
      RECT 0.190 4.695 0.420 5.440 ;
      RECT 1.050 0.000 1.280 0.745 ;
      RECT 1.050 4.695 1.280 5.440 ;
      RECT 1.910 0.000 2.140 0.745 ;
      RECT 1.910 4.695 2.140 5.440 ;
  END
END widedrive__inv_8

END LIBRARY
