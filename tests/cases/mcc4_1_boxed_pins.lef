# The delab130__mcc4_1 MACRO of lib/delab130.lef at commit 4d139a2 (18 sites), whose pins a router
# could not reach (P3, G3, G2, G0 boxed in by the cell's met2 levels and met1 columns; OpenROAD:
# DRT-0073 on G2). views/check_lef puts it in place of the current macro: lef_route must fail.
MACRO delab130__mcc4_1
  CLASS CORE ;
  FOREIGN delab130__mcc4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 5.440 ;
  SYMMETRY X Y ;
  SITE delab130_dh ;
  PIN C1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.975 0.435 3.660 ;
      LAYER met1 ;
        RECT 0.235 3.745 0.465 3.820 ;
        RECT 1.065 3.775 1.355 3.820 ;
        RECT 0.235 3.820 1.355 3.960 ;
        RECT 0.235 3.960 0.465 4.035 ;
        RECT 1.065 3.960 1.355 4.005 ;
        RECT 0.280 4.035 0.420 4.695 ;
        RECT 0.235 4.695 0.465 4.985 ;
    END
  END C1
  PIN C2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.705 2.975 3.995 3.660 ;
      LAYER met1 ;
        RECT 3.675 3.745 3.905 3.820 ;
        RECT 2.785 3.775 3.075 3.820 ;
        RECT 2.785 3.820 3.905 3.960 ;
        RECT 2.785 3.960 3.075 4.005 ;
        RECT 3.675 3.960 3.905 4.035 ;
        RECT 3.720 4.035 3.860 4.695 ;
        RECT 3.675 4.695 3.905 4.985 ;
    END
  END C2
  PIN C3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 2.975 4.575 3.660 ;
      LAYER met1 ;
        RECT 4.375 3.745 4.605 3.820 ;
        RECT 5.205 3.775 5.495 3.820 ;
        RECT 4.375 3.820 5.495 3.960 ;
        RECT 4.375 3.960 4.605 4.035 ;
        RECT 5.205 3.960 5.495 4.005 ;
        RECT 4.420 4.035 4.560 4.695 ;
        RECT 4.375 4.695 4.605 4.985 ;
    END
  END C3
  PIN C4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.845 2.975 8.135 3.660 ;
      LAYER met1 ;
        RECT 7.815 3.745 8.045 3.820 ;
        RECT 6.925 3.775 7.215 3.820 ;
        RECT 6.925 3.820 8.045 3.960 ;
        RECT 6.925 3.960 7.215 4.005 ;
        RECT 7.815 3.960 8.045 4.035 ;
        RECT 7.860 4.035 8.000 4.695 ;
        RECT 7.815 4.695 8.045 4.985 ;
    END
  END C4
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.075 1.695 1.285 ;
    END
  END CIN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.075 0.775 1.285 ;
    END
  END CLK
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 1.075 6.755 1.620 ;
    END
  END G0
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.505 1.075 8.135 1.285 ;
    END
  END G1
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.075 5.835 1.620 ;
    END
  END G2
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.075 5.375 1.620 ;
    END
  END G3
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.075 2.155 1.620 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.075 3.075 1.620 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.075 3.535 1.620 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.075 4.455 1.620 ;
    END
  END P3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
        RECT 0.000 5.200 8.280 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 1.175 ;
        RECT 0.000 1.175 0.245 1.305 ;
        RECT 1.335 1.175 8.280 1.305 ;
        RECT 0.000 4.135 0.025 4.265 ;
        RECT 4.115 4.135 4.165 4.265 ;
        RECT 8.255 4.135 8.280 4.265 ;
        RECT 0.000 4.265 8.280 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.470 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.280 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.280 0.085 ;
        RECT 0.485 0.085 0.655 0.905 ;
        RECT 0.925 0.255 1.095 0.905 ;
        RECT 1.365 0.255 1.895 0.905 ;
        RECT 2.165 0.255 2.675 0.905 ;
        RECT 2.945 0.255 3.455 0.905 ;
        RECT 3.725 0.255 4.235 0.905 ;
        RECT 4.505 0.255 4.675 0.445 ;
        RECT 4.505 0.445 5.015 0.905 ;
        RECT 5.285 0.445 5.455 0.905 ;
        RECT 5.725 0.445 5.895 0.905 ;
        RECT 6.345 0.445 6.515 0.905 ;
        RECT 6.785 0.445 6.955 0.905 ;
        RECT 7.225 0.445 7.395 0.905 ;
        RECT 1.865 1.075 1.985 1.285 ;
        RECT 2.155 1.075 2.195 1.285 ;
        RECT 2.645 1.075 2.905 1.285 ;
        RECT 3.535 1.075 3.755 1.285 ;
        RECT 4.205 1.075 4.285 1.285 ;
        RECT 4.455 1.075 4.535 1.285 ;
        RECT 4.985 1.075 5.205 1.285 ;
        RECT 5.835 1.075 6.025 1.285 ;
        RECT 6.215 1.075 6.585 1.285 ;
        RECT 7.195 1.075 7.505 1.285 ;
        RECT 0.485 1.465 0.655 2.635 ;
        RECT 0.925 1.465 1.095 1.925 ;
        RECT 0.000 2.635 8.280 2.805 ;
        RECT 0.705 2.805 0.875 3.975 ;
        RECT 1.985 2.805 2.155 3.975 ;
        RECT 3.265 2.805 3.435 3.975 ;
        RECT 4.845 2.805 5.015 3.975 ;
        RECT 6.125 2.805 6.295 3.975 ;
        RECT 7.405 2.805 7.575 3.975 ;
        RECT 1.545 3.435 1.715 4.365 ;
        RECT 2.425 3.435 2.595 4.365 ;
        RECT 5.685 3.435 5.855 4.365 ;
        RECT 6.565 3.435 6.735 4.365 ;
        RECT 0.265 3.660 0.435 3.975 ;
        RECT 3.705 3.660 3.875 3.975 ;
        RECT 4.405 3.660 4.575 3.975 ;
        RECT 7.845 3.660 8.015 3.975 ;
        RECT 1.125 3.805 1.295 4.155 ;
        RECT 2.845 3.805 3.015 4.155 ;
        RECT 5.265 3.805 5.435 4.155 ;
        RECT 6.985 3.805 7.155 4.155 ;
        RECT 0.405 4.155 0.735 4.195 ;
        RECT 1.045 4.155 1.375 4.365 ;
        RECT 2.765 4.155 3.095 4.365 ;
        RECT 3.405 4.155 3.735 4.195 ;
        RECT 4.545 4.155 4.875 4.195 ;
        RECT 5.185 4.155 5.515 4.365 ;
        RECT 6.905 4.155 7.235 4.365 ;
        RECT 7.545 4.155 7.875 4.195 ;
        RECT 0.405 4.195 0.825 4.365 ;
        RECT 3.315 4.195 3.735 4.365 ;
        RECT 4.545 4.195 4.965 4.365 ;
        RECT 7.455 4.195 7.875 4.365 ;
        RECT 0.265 4.535 0.435 4.995 ;
        RECT 0.705 4.535 0.875 5.355 ;
        RECT 3.265 4.535 3.435 5.355 ;
        RECT 3.705 4.535 3.875 4.995 ;
        RECT 4.405 4.535 4.575 4.995 ;
        RECT 4.845 4.535 5.015 5.355 ;
        RECT 7.405 4.535 7.575 5.355 ;
        RECT 7.845 4.535 8.015 4.995 ;
        RECT 0.000 5.355 8.280 5.525 ;
      LAYER met1 ;
        RECT 1.515 0.455 1.745 0.745 ;
        RECT 2.305 0.455 2.535 0.850 ;
        RECT 3.085 0.455 3.315 1.230 ;
        RECT 3.865 0.455 4.095 1.990 ;
        RECT 4.645 0.455 4.875 1.610 ;
        RECT 5.695 0.455 5.925 1.990 ;
        RECT 6.315 0.455 6.545 0.850 ;
        RECT 7.195 0.455 7.425 1.230 ;
        RECT 0.850 0.470 1.170 0.730 ;
        RECT 5.210 0.470 5.530 0.730 ;
        RECT 6.710 0.470 7.030 0.730 ;
        RECT 1.560 0.745 1.700 1.630 ;
        RECT 2.260 0.850 2.580 1.110 ;
        RECT 6.270 0.850 6.590 1.110 ;
        RECT 3.040 1.230 3.360 1.490 ;
        RECT 7.150 1.230 7.470 1.490 ;
        RECT 0.895 1.555 1.125 1.630 ;
        RECT 4.600 1.610 4.920 1.870 ;
        RECT 0.895 1.630 1.700 1.770 ;
        RECT 0.895 1.770 1.125 1.845 ;
        RECT 3.820 1.990 4.140 2.250 ;
        RECT 5.650 1.990 5.970 2.250 ;
        RECT 1.470 3.390 1.790 3.650 ;
        RECT 2.350 3.390 2.670 3.650 ;
        RECT 5.610 3.390 5.930 3.650 ;
        RECT 6.490 3.390 6.810 3.650 ;
        RECT 1.560 3.650 1.700 4.165 ;
        RECT 2.440 3.650 2.580 4.165 ;
        RECT 5.700 3.650 5.840 4.165 ;
        RECT 6.580 3.650 6.720 4.165 ;
        RECT 0.595 4.165 0.885 4.210 ;
        RECT 1.485 4.165 1.775 4.210 ;
        RECT 2.365 4.165 2.655 4.210 ;
        RECT 3.255 4.165 3.545 4.210 ;
        RECT 4.735 4.165 5.025 4.210 ;
        RECT 5.625 4.165 5.915 4.210 ;
        RECT 6.505 4.165 6.795 4.210 ;
        RECT 7.395 4.165 7.685 4.210 ;
        RECT 0.595 4.210 1.775 4.350 ;
        RECT 2.365 4.210 3.545 4.350 ;
        RECT 4.735 4.210 5.915 4.350 ;
        RECT 6.505 4.210 7.685 4.350 ;
        RECT 0.595 4.350 0.885 4.395 ;
        RECT 1.485 4.350 1.775 4.395 ;
        RECT 2.365 4.350 2.655 4.395 ;
        RECT 3.255 4.350 3.545 4.395 ;
        RECT 4.735 4.350 5.025 4.395 ;
        RECT 5.625 4.350 5.915 4.395 ;
        RECT 6.505 4.350 6.795 4.395 ;
        RECT 7.395 4.350 7.685 4.395 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 0.925 0.515 1.095 0.685 ;
        RECT 1.545 0.515 1.715 0.685 ;
        RECT 2.335 0.515 2.505 0.685 ;
        RECT 3.115 0.515 3.285 0.685 ;
        RECT 3.895 0.515 4.065 0.685 ;
        RECT 4.675 0.515 4.845 0.685 ;
        RECT 5.285 0.515 5.455 0.685 ;
        RECT 5.725 0.515 5.895 0.685 ;
        RECT 6.345 0.515 6.515 0.685 ;
        RECT 6.785 0.515 6.955 0.685 ;
        RECT 7.225 0.515 7.395 0.685 ;
        RECT 0.925 1.615 1.095 1.785 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 7.965 2.635 8.135 2.805 ;
        RECT 1.545 3.435 1.715 3.605 ;
        RECT 2.425 3.435 2.595 3.605 ;
        RECT 5.685 3.435 5.855 3.605 ;
        RECT 6.565 3.435 6.735 3.605 ;
        RECT 0.265 3.805 0.435 3.975 ;
        RECT 1.125 3.805 1.295 3.975 ;
        RECT 2.845 3.805 3.015 3.975 ;
        RECT 3.705 3.805 3.875 3.975 ;
        RECT 4.405 3.805 4.575 3.975 ;
        RECT 5.265 3.805 5.435 3.975 ;
        RECT 6.985 3.805 7.155 3.975 ;
        RECT 7.845 3.805 8.015 3.975 ;
        RECT 0.655 4.195 0.825 4.365 ;
        RECT 1.545 4.195 1.715 4.365 ;
        RECT 2.425 4.195 2.595 4.365 ;
        RECT 3.315 4.195 3.485 4.365 ;
        RECT 4.795 4.195 4.965 4.365 ;
        RECT 5.685 4.195 5.855 4.365 ;
        RECT 6.565 4.195 6.735 4.365 ;
        RECT 7.455 4.195 7.625 4.365 ;
        RECT 0.265 4.755 0.435 4.925 ;
        RECT 3.705 4.755 3.875 4.925 ;
        RECT 4.405 4.755 4.575 4.925 ;
        RECT 7.845 4.755 8.015 4.925 ;
        RECT 0.145 5.355 0.315 5.525 ;
        RECT 0.605 5.355 0.775 5.525 ;
        RECT 1.065 5.355 1.235 5.525 ;
        RECT 1.525 5.355 1.695 5.525 ;
        RECT 1.985 5.355 2.155 5.525 ;
        RECT 2.445 5.355 2.615 5.525 ;
        RECT 2.905 5.355 3.075 5.525 ;
        RECT 3.365 5.355 3.535 5.525 ;
        RECT 3.825 5.355 3.995 5.525 ;
        RECT 4.285 5.355 4.455 5.525 ;
        RECT 4.745 5.355 4.915 5.525 ;
        RECT 5.205 5.355 5.375 5.525 ;
        RECT 5.665 5.355 5.835 5.525 ;
        RECT 6.125 5.355 6.295 5.525 ;
        RECT 6.585 5.355 6.755 5.525 ;
        RECT 7.045 5.355 7.215 5.525 ;
        RECT 7.505 5.355 7.675 5.525 ;
        RECT 7.965 5.355 8.135 5.525 ;
      LAYER met2 ;
        RECT 0.880 0.440 1.140 0.530 ;
        RECT 5.240 0.440 5.500 0.530 ;
        RECT 6.740 0.440 7.000 0.530 ;
        RECT 0.880 0.530 7.000 0.670 ;
        RECT 0.880 0.670 1.140 0.760 ;
        RECT 5.240 0.670 5.500 0.760 ;
        RECT 6.740 0.670 7.000 0.760 ;
        RECT 2.290 0.820 2.550 0.910 ;
        RECT 6.300 0.820 6.560 0.910 ;
        RECT 1.560 0.910 6.560 1.050 ;
        RECT 1.560 1.050 1.700 3.360 ;
        RECT 2.290 1.050 2.550 1.140 ;
        RECT 6.300 1.050 6.560 1.140 ;
        RECT 3.070 1.200 3.330 1.290 ;
        RECT 7.180 1.200 7.440 1.290 ;
        RECT 2.440 1.290 7.440 1.430 ;
        RECT 2.440 1.430 2.580 3.360 ;
        RECT 3.070 1.430 3.330 1.520 ;
        RECT 7.180 1.430 7.440 1.520 ;
        RECT 4.630 1.580 4.890 1.670 ;
        RECT 4.630 1.670 6.720 1.810 ;
        RECT 4.630 1.810 4.890 1.900 ;
        RECT 6.580 1.810 6.720 3.360 ;
        RECT 3.850 1.960 4.110 2.050 ;
        RECT 5.680 1.960 5.940 2.050 ;
        RECT 3.850 2.050 5.940 2.190 ;
        RECT 3.850 2.190 4.110 2.280 ;
        RECT 5.680 2.190 5.940 2.280 ;
        RECT 5.700 2.280 5.840 3.360 ;
        RECT 1.500 3.360 1.760 3.680 ;
        RECT 2.380 3.360 2.640 3.680 ;
        RECT 5.640 3.360 5.900 3.680 ;
        RECT 6.520 3.360 6.780 3.680 ;
  END
END delab130__mcc4_1
