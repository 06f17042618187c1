# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO widedrive__buf_8
  CLASS CORE ;
  FOREIGN widedrive__buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE widedrive_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.140 1.075 0.470 1.325 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.030 0.435 2.200 0.765 ;
        RECT 2.030 4.675 2.200 5.005 ;
        RECT 2.030 1.495 2.200 3.945 ;
        RECT 2.890 0.435 3.060 0.765 ;
        RECT 2.890 4.675 3.060 5.005 ;
        RECT 2.890 1.495 3.060 3.945 ;
        RECT 3.750 0.435 3.920 0.765 ;
        RECT 3.750 4.675 3.920 5.005 ;
        RECT 3.750 1.495 3.920 3.945 ;
        RECT 2.890 1.785 3.075 1.955 ;
      LAYER met1 ;
        RECT 2.000 0.455 2.230 1.705 ;
        RECT 2.000 3.735 2.230 4.985 ;
        RECT 2.860 0.455 3.090 1.705 ;
        RECT 2.860 3.735 3.090 4.985 ;
        RECT 3.720 0.455 3.950 1.705 ;
        RECT 3.720 3.735 3.950 4.985 ;
        RECT 1.970 1.475 3.980 1.705 ;
        RECT 1.970 3.735 3.980 3.965 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 5.355 4.140 5.525 ;
      RECT 0.650 1.075 3.785 1.325 ;
      RECT 0.220 0.000 0.390 0.765 ;
      RECT 0.220 4.675 0.390 5.440 ;
      RECT 0.220 2.045 0.390 3.395 ;
      RECT 1.080 0.000 1.250 0.765 ;
      RECT 1.080 4.675 1.250 5.440 ;
      RECT 1.080 2.045 1.250 3.395 ;
      RECT 1.600 0.000 1.770 0.765 ;
      RECT 1.600 4.675 1.770 5.440 ;
      RECT 1.600 1.875 1.770 3.565 ;
      RECT 2.460 0.000 2.630 0.765 ;
      RECT 2.460 4.675 2.630 5.440 ;
      RECT 2.460 1.875 2.630 3.565 ;
      RECT 3.320 0.000 3.490 0.765 ;
      RECT 3.320 4.675 3.490 5.440 ;
      RECT 3.320 1.875 3.490 3.565 ;
      RECT 0.650 0.435 0.820 5.005 ;
      RECT 0.000 2.635 0.480 2.805 ;
      RECT 0.990 2.635 1.860 2.805 ;
      RECT 2.370 2.635 2.720 2.805 ;
      RECT 3.230 2.635 3.580 2.805 ;
    LAYER met1 ;
      RECT 0.190 0.000 0.420 0.745 ;
      RECT 0.190 4.695 0.420 5.440 ;
      RECT 1.050 0.000 1.280 0.745 ;
      RECT 1.050 4.695 1.280 5.440 ;
      RECT 1.570 0.000 1.800 0.745 ;
      RECT 1.570 4.695 1.800 5.440 ;
      RECT 2.430 0.000 2.660 0.745 ;
      RECT 2.430 4.695 2.660 5.440 ;
      RECT 3.290 0.000 3.520 0.745 ;
      RECT 3.290 4.695 3.520 5.440 ;
  END
END widedrive__buf_8

END LIBRARY
