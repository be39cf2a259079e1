VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wt272__buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__buf_2 0 0 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.780 0.315 1.540 ;
        RECT 0.235 0.780 0.405 1.110 ;
        RECT 0.230 0.780 0.405 1.110 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.780 1.695 1.540 ;
        RECT 1.345 0.280 1.515 0.610 ;
        RECT 1.345 1.710 1.515 2.380 ;
        RECT 1.345 0.280 1.515 2.380 ;
        RECT 1.345 0.780 1.695 1.540 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.635 2.300 2.805 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 0.280 0.745 0.610 ;
      RECT 0.195 1.710 0.365 2.380 ;
      RECT 0.195 1.710 0.745 2.380 ;
      RECT 0.575 0.280 0.745 2.380 ;
      RECT 0.575 0.780 1.000 1.110 ;
      RECT 0.830 0.780 1.000 1.110 ;
      RECT 0.915 0.000 1.085 0.610 ;
      RECT 0.915 0.280 1.085 0.610 ;
      RECT 0.915 1.710 1.085 2.380 ;
      RECT 0.915 1.710 1.085 2.720 ;
      RECT 1.775 0.000 1.945 0.610 ;
      RECT 1.775 0.280 1.945 0.610 ;
      RECT 1.775 1.710 1.945 2.380 ;
      RECT 1.775 1.710 1.945 2.720 ;
  END
END wt272__buf_2

MACRO wt272__clkbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__clkbuf_4 0 0 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.780 0.775 1.110 ;
        RECT 0.535 0.780 0.705 1.110 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.780 1.695 1.540 ;
        RECT 1.355 0.280 1.525 0.610 ;
        RECT 2.215 0.280 2.385 0.610 ;
        RECT 1.355 1.710 1.525 2.380 ;
        RECT 2.215 1.710 2.385 2.380 ;
        RECT 1.355 0.280 1.525 2.380 ;
        RECT 2.215 0.280 2.385 2.380 ;
        RECT 1.355 0.780 2.385 0.950 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 2.635 3.220 2.805 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 0.280 0.365 2.380 ;
      RECT 0.195 1.280 1.185 1.450 ;
      RECT 0.195 1.710 0.365 2.380 ;
      RECT 0.925 0.000 1.095 0.610 ;
      RECT 0.925 0.280 1.095 0.610 ;
      RECT 0.925 1.710 1.095 2.380 ;
      RECT 0.925 1.710 1.095 2.720 ;
      RECT 1.015 0.780 1.185 1.450 ;
      RECT 1.785 0.000 1.955 0.610 ;
      RECT 1.785 0.280 1.955 0.610 ;
      RECT 1.785 1.710 1.955 2.380 ;
      RECT 1.785 1.710 1.955 2.720 ;
      RECT 2.645 0.000 2.815 0.610 ;
      RECT 2.645 0.280 2.815 0.610 ;
      RECT 2.645 1.710 2.815 2.380 ;
      RECT 2.645 1.710 2.815 2.720 ;
  END
END wt272__clkbuf_4

MACRO wt272__dffr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__dffr_1 0 0 ;
  SIZE 11.960 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.780 0.775 1.475 ;
        RECT 0.605 0.780 0.775 1.110 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.280 2.155 1.030 ;
        RECT 1.985 0.280 2.155 0.610 ;
        RECT 3.825 2.135 3.995 2.465 ;
        RECT 3.825 0.860 3.995 2.465 ;
      LAYER met1 ;
        RECT 1.925 0.830 2.215 1.060 ;
        RECT 3.765 0.830 4.055 1.060 ;
        RECT 1.925 0.830 4.055 1.060 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 0.780 5.835 1.475 ;
        RECT 5.665 0.780 5.835 1.110 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.280 11.355 2.465 ;
        RECT 11.185 0.280 11.355 0.610 ;
        RECT 11.185 2.135 11.355 2.465 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.960 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.960 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 11.960 0.085 ;
      RECT 0.000 2.635 11.960 2.805 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 0.280 0.365 2.465 ;
      RECT 0.195 2.135 0.365 2.465 ;
      RECT 0.820 0.000 0.990 0.610 ;
      RECT 0.820 0.280 0.990 0.610 ;
      RECT 0.820 2.135 0.990 2.465 ;
      RECT 0.820 2.135 0.990 2.720 ;
      RECT 1.085 0.780 1.255 1.110 ;
      RECT 1.085 0.780 1.255 1.845 ;
      RECT 1.425 0.280 1.595 0.610 ;
      RECT 1.425 0.280 1.595 2.465 ;
      RECT 1.425 2.135 1.595 2.465 ;
      RECT 1.985 2.135 2.155 2.465 ;
      RECT 1.985 2.135 2.155 2.720 ;
      RECT 2.325 0.780 2.495 1.110 ;
      RECT 2.325 0.780 2.495 1.845 ;
      RECT 2.665 0.280 2.835 0.610 ;
      RECT 2.665 0.280 2.835 2.310 ;
      RECT 3.005 0.410 3.175 1.110 ;
      RECT 3.005 0.780 3.175 1.110 ;
      RECT 3.220 2.135 3.390 2.465 ;
      RECT 3.485 0.780 3.655 1.110 ;
      RECT 3.485 0.780 3.655 1.475 ;
      RECT 3.825 0.000 3.995 0.610 ;
      RECT 3.825 0.280 3.995 0.610 ;
      RECT 4.385 0.280 4.555 0.610 ;
      RECT 4.385 2.135 4.555 2.465 ;
      RECT 4.385 2.135 4.555 2.720 ;
      RECT 4.725 0.780 4.895 1.110 ;
      RECT 4.725 0.780 4.895 2.310 ;
      RECT 5.065 0.410 5.235 2.465 ;
      RECT 5.065 2.135 5.235 2.465 ;
      RECT 5.880 0.000 6.050 0.610 ;
      RECT 5.880 0.280 6.050 0.610 ;
      RECT 5.880 2.135 6.050 2.465 ;
      RECT 5.880 2.135 6.050 2.720 ;
      RECT 6.360 0.860 6.530 2.465 ;
      RECT 6.360 2.135 6.530 2.465 ;
      RECT 6.700 0.780 6.870 1.110 ;
      RECT 6.700 0.780 6.870 1.815 ;
      RECT 6.700 1.645 8.805 1.815 ;
      RECT 7.040 0.280 7.210 0.610 ;
      RECT 7.040 0.280 7.210 1.030 ;
      RECT 7.040 2.135 7.210 2.465 ;
      RECT 7.040 2.135 7.210 2.720 ;
      RECT 7.600 0.000 7.770 0.610 ;
      RECT 7.600 0.280 7.770 0.610 ;
      RECT 7.600 2.135 7.770 2.465 ;
      RECT 7.815 0.780 7.985 1.110 ;
      RECT 7.815 0.780 7.985 1.475 ;
      RECT 8.030 1.645 8.200 2.465 ;
      RECT 8.030 2.135 8.200 2.465 ;
      RECT 8.295 0.410 8.465 1.110 ;
      RECT 8.295 0.780 8.465 1.110 ;
      RECT 8.635 0.280 8.805 0.610 ;
      RECT 8.635 0.280 8.805 1.815 ;
      RECT 8.975 0.780 9.145 1.110 ;
      RECT 8.975 0.780 9.145 1.845 ;
      RECT 9.190 2.135 9.360 2.465 ;
      RECT 9.190 2.135 9.360 2.720 ;
      RECT 9.455 0.780 9.625 1.110 ;
      RECT 9.670 2.135 9.840 2.465 ;
      RECT 10.230 0.000 10.400 0.610 ;
      RECT 10.230 0.280 10.400 0.610 ;
      RECT 10.230 2.135 10.400 2.465 ;
      RECT 10.230 2.135 10.400 2.720 ;
      RECT 10.445 0.780 10.615 1.110 ;
    LAYER met1 ;
      RECT 0.135 1.645 0.425 1.875 ;
      RECT 0.135 1.645 9.205 1.875 ;
      RECT 1.025 1.645 1.315 1.875 ;
      RECT 1.365 1.275 1.655 1.505 ;
      RECT 1.365 1.275 8.045 1.505 ;
      RECT 2.265 1.645 2.555 1.875 ;
      RECT 2.605 2.110 2.895 2.340 ;
      RECT 2.605 2.110 4.955 2.340 ;
      RECT 2.945 0.380 3.235 0.610 ;
      RECT 2.945 0.380 8.525 0.610 ;
      RECT 3.160 2.110 3.450 2.340 ;
      RECT 3.425 1.275 3.715 1.505 ;
      RECT 4.325 0.380 4.615 0.610 ;
      RECT 4.665 2.110 4.955 2.340 ;
      RECT 5.005 0.380 5.295 0.610 ;
      RECT 6.300 0.830 6.590 1.060 ;
      RECT 6.300 0.830 10.675 1.060 ;
      RECT 6.980 0.830 7.270 1.060 ;
      RECT 7.540 2.110 7.830 2.340 ;
      RECT 7.540 2.110 9.900 2.340 ;
      RECT 7.755 1.275 8.045 1.505 ;
      RECT 8.235 0.380 8.525 0.610 ;
      RECT 8.915 1.645 9.205 1.875 ;
      RECT 9.395 0.830 9.685 1.060 ;
      RECT 9.610 2.110 9.900 2.340 ;
      RECT 10.385 0.830 10.675 1.060 ;
  END
END wt272__dffr_1

MACRO wt272__dly_coarse
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__dly_coarse 0 0 ;
  SIZE 6.900 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.780 2.615 1.285 ;
        RECT 2.245 0.780 2.415 1.110 ;
        RECT 2.245 0.780 2.615 1.110 ;
        RECT 5.445 0.780 5.615 1.110 ;
      LAYER met1 ;
        RECT 2.215 0.800 2.445 1.090 ;
        RECT 5.415 0.800 5.645 1.090 ;
        RECT 2.215 0.380 5.645 0.610 ;
        RECT 2.215 0.380 2.445 1.090 ;
        RECT 5.415 0.380 5.645 1.090 ;
    END
  END IN
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.780 0.775 1.540 ;
        RECT 0.605 0.780 0.775 1.110 ;
        RECT 5.925 0.780 6.095 1.110 ;
      LAYER met1 ;
        RECT 0.575 0.800 0.805 1.090 ;
        RECT 5.895 0.800 6.125 1.090 ;
        RECT 0.575 1.230 6.125 1.460 ;
        RECT 0.575 0.800 0.805 1.460 ;
        RECT 5.895 0.800 6.125 1.460 ;
    END
  END EN
  PIN RET
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.780 4.455 1.285 ;
        RECT 4.085 0.780 4.255 1.110 ;
        RECT 4.085 0.780 4.455 1.110 ;
    END
  END RET
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.280 6.755 1.625 ;
        RECT 6.115 0.280 6.285 0.610 ;
        RECT 5.685 1.795 5.855 2.465 ;
        RECT 6.115 0.280 6.755 0.610 ;
        RECT 5.685 1.455 5.855 2.465 ;
        RECT 5.685 1.455 6.755 1.625 ;
    END
  END OUT
  PIN RETO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.280 4.915 1.625 ;
        RECT 4.275 0.280 4.445 0.610 ;
        RECT 3.845 1.795 4.015 2.465 ;
        RECT 4.275 0.280 4.915 0.610 ;
        RECT 3.845 1.455 4.015 2.465 ;
        RECT 3.845 1.455 4.915 1.625 ;
    END
  END RETO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.900 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.900 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.900 0.085 ;
      RECT 0.000 2.635 6.900 2.805 ;
      RECT 0.195 0.000 0.365 0.610 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 1.710 0.365 2.380 ;
      RECT 0.195 1.710 0.365 2.720 ;
      RECT 0.625 0.280 0.795 0.610 ;
      RECT 0.625 0.280 1.235 0.610 ;
      RECT 0.625 1.710 0.795 2.380 ;
      RECT 0.625 1.710 1.235 2.380 ;
      RECT 1.065 0.280 1.235 2.380 ;
      RECT 1.065 0.780 1.935 1.110 ;
      RECT 1.575 0.000 1.745 0.610 ;
      RECT 1.575 0.280 1.745 0.610 ;
      RECT 1.575 1.795 1.745 2.465 ;
      RECT 1.575 1.795 1.745 2.720 ;
      RECT 1.765 0.780 1.935 1.110 ;
      RECT 2.005 1.455 2.175 2.465 ;
      RECT 2.005 1.455 3.075 1.625 ;
      RECT 2.005 1.795 2.175 2.465 ;
      RECT 2.435 0.280 2.605 0.610 ;
      RECT 2.435 0.280 3.075 0.610 ;
      RECT 2.435 1.795 2.605 2.465 ;
      RECT 2.435 1.795 2.605 2.720 ;
      RECT 2.905 0.280 3.075 1.625 ;
      RECT 2.905 0.780 3.775 1.110 ;
      RECT 3.415 0.000 3.585 0.610 ;
      RECT 3.415 0.280 3.585 0.610 ;
      RECT 3.415 1.795 3.585 2.465 ;
      RECT 3.415 1.795 3.585 2.720 ;
      RECT 3.605 0.780 3.775 1.110 ;
      RECT 4.275 1.795 4.445 2.465 ;
      RECT 4.275 1.795 4.445 2.720 ;
      RECT 5.255 0.000 5.425 0.610 ;
      RECT 5.255 0.280 5.425 0.610 ;
      RECT 5.255 1.795 5.425 2.465 ;
      RECT 5.255 1.795 5.425 2.720 ;
      RECT 6.115 1.795 6.285 2.465 ;
      RECT 6.115 1.795 6.285 2.720 ;
  END
END wt272__dly_coarse

MACRO wt272__dly_trim1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__dly_trim1 0 0 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.995 1.235 1.540 ;
        RECT 1.015 0.995 1.185 1.325 ;
        RECT 1.015 0.995 1.235 1.325 ;
    END
  END A
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.995 1.695 1.540 ;
        RECT 1.495 0.995 1.665 1.325 ;
        RECT 1.495 0.995 1.695 1.325 ;
    END
  END T0
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.280 0.315 2.380 ;
        RECT 0.195 0.280 0.365 0.610 ;
        RECT 0.195 1.710 0.365 2.380 ;
        RECT 0.145 0.280 0.365 0.610 ;
        RECT 0.145 1.710 0.365 2.380 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 2.635 3.220 2.805 ;
      RECT 0.535 0.995 0.705 1.325 ;
      RECT 0.740 0.000 0.910 0.610 ;
      RECT 0.740 0.280 0.910 0.610 ;
      RECT 0.740 1.710 0.910 2.380 ;
      RECT 0.740 1.710 0.910 2.720 ;
      RECT 1.170 1.710 1.340 2.380 ;
      RECT 1.220 0.280 1.390 0.610 ;
      RECT 1.650 0.280 1.820 0.610 ;
      RECT 2.210 0.000 2.380 0.610 ;
      RECT 2.210 0.280 2.380 0.610 ;
      RECT 2.485 0.995 2.655 1.325 ;
      RECT 2.640 0.000 2.810 0.610 ;
      RECT 2.640 0.280 2.810 0.610 ;
    LAYER met1 ;
      RECT 0.505 0.380 0.735 1.940 ;
      RECT 0.505 0.380 1.420 0.670 ;
      RECT 0.505 1.015 0.735 1.305 ;
      RECT 0.505 1.650 1.370 1.940 ;
      RECT 1.140 1.650 1.370 1.940 ;
      RECT 1.190 0.380 1.420 0.670 ;
      RECT 1.620 0.380 1.850 0.670 ;
      RECT 1.620 0.380 1.850 1.305 ;
      RECT 1.620 1.015 2.685 1.305 ;
      RECT 2.455 1.015 2.685 1.305 ;
  END
END wt272__dly_trim1

MACRO wt272__dly_trim2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__dly_trim2 0 0 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.995 1.235 1.540 ;
        RECT 1.015 0.995 1.185 1.325 ;
        RECT 1.015 0.995 1.235 1.325 ;
    END
  END A
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.995 1.695 1.540 ;
        RECT 1.495 0.995 1.665 1.325 ;
        RECT 1.495 0.995 1.695 1.325 ;
    END
  END T0
  PIN T1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 0.995 3.995 1.540 ;
        RECT 4.435 0.995 4.605 1.325 ;
        RECT 3.825 0.995 4.605 1.325 ;
    END
  END T1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.280 0.315 2.380 ;
        RECT 0.195 0.280 0.365 0.610 ;
        RECT 0.195 1.710 0.365 2.380 ;
        RECT 0.145 0.280 0.365 0.610 ;
        RECT 0.145 1.710 0.365 2.380 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 0.000 2.635 5.060 2.805 ;
      RECT 0.535 0.995 0.705 1.325 ;
      RECT 0.740 0.000 0.910 0.610 ;
      RECT 0.740 0.280 0.910 0.610 ;
      RECT 0.740 1.710 0.910 2.380 ;
      RECT 0.740 1.710 0.910 2.720 ;
      RECT 1.170 1.710 1.340 2.380 ;
      RECT 1.220 0.280 1.390 0.610 ;
      RECT 1.650 0.280 1.820 0.610 ;
      RECT 2.210 0.000 2.380 0.610 ;
      RECT 2.210 0.280 2.380 0.610 ;
      RECT 2.485 0.995 2.655 1.325 ;
      RECT 2.690 0.000 2.860 0.610 ;
      RECT 2.690 0.280 2.860 0.610 ;
      RECT 2.965 0.995 3.135 1.325 ;
      RECT 3.170 0.000 3.340 0.610 ;
      RECT 3.170 0.280 3.340 0.610 ;
      RECT 3.445 0.995 3.615 1.325 ;
      RECT 3.600 0.000 3.770 0.610 ;
      RECT 3.600 0.280 3.770 0.610 ;
      RECT 4.160 0.280 4.330 0.610 ;
      RECT 4.590 0.280 4.760 0.610 ;
    LAYER met1 ;
      RECT 0.505 0.380 0.735 1.940 ;
      RECT 0.505 0.380 1.420 0.670 ;
      RECT 0.505 1.015 0.735 1.305 ;
      RECT 0.505 1.650 4.790 1.940 ;
      RECT 1.140 1.650 1.370 1.940 ;
      RECT 1.190 0.380 1.420 0.670 ;
      RECT 1.620 0.380 1.850 0.670 ;
      RECT 1.620 0.380 1.850 1.305 ;
      RECT 1.620 1.015 2.685 1.305 ;
      RECT 2.455 1.015 2.685 1.305 ;
      RECT 2.935 1.015 3.165 1.305 ;
      RECT 2.935 1.015 4.360 1.305 ;
      RECT 3.415 1.015 3.645 1.305 ;
      RECT 4.130 0.380 4.360 0.670 ;
      RECT 4.130 0.380 4.360 1.305 ;
      RECT 4.560 0.380 4.790 0.670 ;
      RECT 4.560 0.380 4.790 1.940 ;
  END
END wt272__dly_trim2

MACRO wt272__einv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__einv_1 0 0 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.995 2.155 1.540 ;
        RECT 1.745 0.995 2.155 1.325 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.780 0.775 1.015 ;
        RECT 0.545 0.845 0.875 1.015 ;
    END
  END TE
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.280 2.615 2.380 ;
        RECT 1.900 0.280 2.070 0.610 ;
        RECT 1.900 1.710 2.070 2.380 ;
        RECT 1.900 0.280 2.615 0.610 ;
        RECT 1.900 1.710 2.615 2.380 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 2.635 2.760 2.805 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 0.280 0.365 2.380 ;
      RECT 0.195 1.185 1.435 1.355 ;
      RECT 0.195 1.710 0.365 2.380 ;
      RECT 0.625 0.000 0.795 0.610 ;
      RECT 0.625 0.280 0.795 0.610 ;
      RECT 0.625 1.710 0.795 2.380 ;
      RECT 0.625 1.710 0.795 2.720 ;
      RECT 1.265 0.995 1.435 1.325 ;
  END
END wt272__einv_1

MACRO wt272__fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN wt272__fill_1 0 0 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
END wt272__fill_1

MACRO wt272__fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN wt272__fill_2 0 0 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
END wt272__fill_2

MACRO wt272__fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN wt272__fill_4 0 0 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
END wt272__fill_4

MACRO wt272__fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN wt272__fill_8 0 0 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
END wt272__fill_8

MACRO wt272__inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__inv_1 0 0 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.780 0.775 1.540 ;
        RECT 0.605 0.780 0.775 1.110 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.280 1.235 2.380 ;
        RECT 0.625 0.280 0.795 0.610 ;
        RECT 0.625 1.710 0.795 2.380 ;
        RECT 0.625 0.280 1.235 0.610 ;
        RECT 0.625 1.710 1.235 2.380 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.635 1.380 2.805 ;
      RECT 0.195 0.000 0.365 0.610 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 1.710 0.365 2.380 ;
      RECT 0.195 1.710 0.365 2.720 ;
  END
END wt272__inv_1

MACRO wt272__inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__inv_2 0 0 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.780 1.235 1.540 ;
        RECT 1.065 0.780 1.235 1.110 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.380 ;
        RECT 0.625 0.280 0.795 0.610 ;
        RECT 0.625 1.710 0.795 2.380 ;
        RECT 0.605 0.280 0.795 0.610 ;
        RECT 0.605 1.710 0.795 2.380 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.635 1.840 2.805 ;
      RECT 0.195 0.000 0.365 0.610 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 1.710 0.365 2.380 ;
      RECT 0.195 1.710 0.365 2.720 ;
      RECT 1.055 0.000 1.225 0.610 ;
      RECT 1.055 0.280 1.225 0.610 ;
      RECT 1.055 1.710 1.225 2.380 ;
      RECT 1.055 1.710 1.225 2.720 ;
  END
END wt272__inv_2

MACRO wt272__inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__inv_4 0 0 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.780 1.235 1.200 ;
        RECT 1.065 0.780 1.235 1.110 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.380 ;
        RECT 0.625 0.280 0.795 0.610 ;
        RECT 1.485 0.280 1.655 0.610 ;
        RECT 0.625 1.710 0.795 2.380 ;
        RECT 1.485 1.710 1.655 2.380 ;
        RECT 0.625 0.280 0.795 2.380 ;
        RECT 1.485 0.280 1.655 2.380 ;
        RECT 0.605 0.280 0.795 0.610 ;
        RECT 0.605 1.710 0.795 2.380 ;
        RECT 0.605 1.370 1.655 1.540 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.635 2.300 2.805 ;
      RECT 0.195 0.000 0.365 0.610 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 1.710 0.365 2.380 ;
      RECT 0.195 1.710 0.365 2.720 ;
      RECT 1.055 0.000 1.225 0.610 ;
      RECT 1.055 0.280 1.225 0.610 ;
      RECT 1.055 1.710 1.225 2.380 ;
      RECT 1.055 1.710 1.225 2.720 ;
      RECT 1.915 0.000 2.085 0.610 ;
      RECT 1.915 0.280 2.085 0.610 ;
      RECT 1.915 1.710 2.085 2.380 ;
      RECT 1.915 1.710 2.085 2.720 ;
  END
END wt272__inv_4

MACRO wt272__mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__mux2_1 0 0 ;
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.780 2.615 1.110 ;
        RECT 2.310 0.780 2.480 1.110 ;
        RECT 2.310 0.780 2.615 1.110 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.780 1.695 1.110 ;
        RECT 1.830 0.780 2.000 1.110 ;
        RECT 1.525 0.780 2.000 1.110 ;
      LAYER met1 ;
        RECT 1.465 0.830 1.755 1.060 ;
        RECT 1.465 0.800 1.755 1.090 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.780 1.235 1.110 ;
        RECT 0.905 0.780 1.075 1.110 ;
        RECT 0.905 0.780 1.235 1.110 ;
      LAYER met1 ;
        RECT 1.005 0.830 1.295 1.060 ;
        RECT 1.005 0.800 1.295 1.090 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.280 4.455 2.380 ;
        RECT 3.995 0.280 4.165 0.610 ;
        RECT 3.995 1.710 4.165 2.380 ;
        RECT 3.995 0.280 4.455 0.610 ;
        RECT 3.995 1.710 4.455 2.380 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.600 0.085 ;
      RECT 0.000 2.635 4.600 2.805 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 0.280 0.365 2.380 ;
      RECT 0.195 1.280 2.960 1.450 ;
      RECT 0.195 1.710 0.365 2.380 ;
      RECT 0.625 0.000 0.795 0.610 ;
      RECT 0.625 0.280 0.795 0.610 ;
      RECT 0.625 1.710 0.795 2.380 ;
      RECT 0.625 1.710 0.795 2.720 ;
      RECT 1.185 0.000 1.355 0.610 ;
      RECT 1.185 0.280 1.355 0.610 ;
      RECT 1.185 1.710 1.355 2.380 ;
      RECT 1.615 1.710 1.785 2.380 ;
      RECT 1.615 1.710 1.785 2.720 ;
      RECT 2.095 0.280 2.265 0.610 ;
      RECT 2.095 1.710 2.265 2.380 ;
      RECT 2.575 1.710 2.745 2.380 ;
      RECT 2.790 0.780 2.960 1.110 ;
      RECT 2.790 0.780 2.960 1.450 ;
      RECT 3.005 0.000 3.175 0.610 ;
      RECT 3.005 0.280 3.175 0.610 ;
      RECT 3.005 1.710 3.175 2.380 ;
      RECT 3.565 0.000 3.735 0.610 ;
      RECT 3.565 0.280 3.735 0.610 ;
      RECT 3.565 1.710 3.735 2.380 ;
      RECT 3.565 1.710 3.735 2.720 ;
      RECT 3.570 0.780 3.740 1.110 ;
      RECT 3.570 0.780 3.740 1.540 ;
    LAYER met1 ;
      RECT 1.125 2.110 1.415 2.340 ;
      RECT 1.125 2.110 3.235 2.340 ;
      RECT 2.035 0.380 2.325 0.610 ;
      RECT 2.035 0.380 2.325 1.940 ;
      RECT 2.035 1.650 3.770 1.940 ;
      RECT 2.035 2.110 2.325 2.340 ;
      RECT 2.545 1.650 2.775 1.940 ;
      RECT 2.945 2.110 3.235 2.340 ;
      RECT 3.540 1.310 3.770 1.600 ;
      RECT 3.540 1.310 3.770 1.940 ;
  END
END wt272__mux2_1

MACRO wt272__nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__nand2_1 0 0 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.780 0.315 1.625 ;
        RECT 0.385 0.780 0.555 1.110 ;
        RECT 0.145 0.780 0.555 1.110 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.780 1.235 1.285 ;
        RECT 0.865 0.780 1.035 1.110 ;
        RECT 0.865 0.780 1.235 1.110 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.280 1.695 1.625 ;
        RECT 1.055 0.280 1.225 0.610 ;
        RECT 0.625 1.795 0.795 2.465 ;
        RECT 1.055 0.280 1.695 0.610 ;
        RECT 0.625 1.455 0.795 2.465 ;
        RECT 0.625 1.455 1.695 1.625 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.635 1.840 2.805 ;
      RECT 0.195 0.000 0.365 0.610 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 1.795 0.365 2.465 ;
      RECT 0.195 1.795 0.365 2.720 ;
      RECT 1.055 1.795 1.225 2.465 ;
      RECT 1.055 1.795 1.225 2.720 ;
  END
END wt272__nand2_1

MACRO wt272__tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN wt272__tap 0 0 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 2.635 0.460 2.805 ;
      RECT 0.145 0.000 0.315 0.505 ;
      RECT 0.145 2.215 0.315 2.720 ;
  END
END wt272__tap

MACRO wt272__tdc_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__tdc_tap 0 0 ;
  SIZE 13.800 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.780 0.775 1.475 ;
        RECT 0.605 0.780 0.775 1.110 ;
    END
  END D
  PIN DO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.280 1.695 2.465 ;
        RECT 1.525 0.280 1.695 0.610 ;
        RECT 3.825 0.280 3.995 0.610 ;
        RECT 1.525 2.135 1.695 2.465 ;
        RECT 5.665 2.135 5.835 2.465 ;
        RECT 3.825 0.280 3.995 1.030 ;
        RECT 5.665 0.860 5.835 2.465 ;
      LAYER met1 ;
        RECT 1.465 0.830 1.755 1.060 ;
        RECT 3.765 0.830 4.055 1.060 ;
        RECT 5.605 0.830 5.895 1.060 ;
        RECT 1.465 0.830 5.895 1.060 ;
    END
  END DO
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.780 2.615 1.475 ;
        RECT 2.445 0.780 2.615 1.110 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.505 0.780 7.675 1.475 ;
        RECT 7.505 0.780 7.675 1.110 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.025 0.280 13.195 2.465 ;
        RECT 13.025 0.280 13.195 0.610 ;
        RECT 13.025 2.135 13.195 2.465 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.800 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.800 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.800 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.800 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 13.800 0.085 ;
      RECT 0.000 2.635 13.800 2.805 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 0.280 0.365 2.465 ;
      RECT 0.195 2.135 0.365 2.465 ;
      RECT 0.820 0.000 0.990 0.610 ;
      RECT 0.820 0.280 0.990 0.610 ;
      RECT 0.820 2.135 0.990 2.465 ;
      RECT 0.820 2.135 0.990 2.720 ;
      RECT 1.160 0.410 1.330 1.110 ;
      RECT 1.160 0.780 1.330 1.110 ;
      RECT 2.085 0.280 2.255 0.610 ;
      RECT 2.085 0.280 2.255 2.465 ;
      RECT 2.085 2.135 2.255 2.465 ;
      RECT 2.660 0.000 2.830 0.610 ;
      RECT 2.660 0.280 2.830 0.610 ;
      RECT 2.660 2.135 2.830 2.465 ;
      RECT 2.660 2.135 2.830 2.720 ;
      RECT 2.925 0.780 3.095 1.110 ;
      RECT 2.925 0.780 3.095 1.845 ;
      RECT 3.265 0.280 3.435 0.610 ;
      RECT 3.265 0.280 3.435 2.465 ;
      RECT 3.265 2.135 3.435 2.465 ;
      RECT 3.825 2.135 3.995 2.465 ;
      RECT 3.825 2.135 3.995 2.720 ;
      RECT 4.165 0.780 4.335 1.110 ;
      RECT 4.165 0.780 4.335 1.845 ;
      RECT 4.505 0.280 4.675 0.610 ;
      RECT 4.505 0.280 4.675 2.310 ;
      RECT 4.845 0.410 5.015 1.110 ;
      RECT 4.845 0.780 5.015 1.110 ;
      RECT 5.060 2.135 5.230 2.465 ;
      RECT 5.325 0.780 5.495 1.110 ;
      RECT 5.325 0.780 5.495 1.475 ;
      RECT 5.665 0.000 5.835 0.610 ;
      RECT 5.665 0.280 5.835 0.610 ;
      RECT 6.225 0.280 6.395 0.610 ;
      RECT 6.225 2.135 6.395 2.465 ;
      RECT 6.225 2.135 6.395 2.720 ;
      RECT 6.565 0.780 6.735 1.110 ;
      RECT 6.565 0.780 6.735 2.310 ;
      RECT 6.905 0.410 7.075 2.465 ;
      RECT 6.905 2.135 7.075 2.465 ;
      RECT 7.720 0.000 7.890 0.610 ;
      RECT 7.720 0.280 7.890 0.610 ;
      RECT 7.720 2.135 7.890 2.465 ;
      RECT 7.720 2.135 7.890 2.720 ;
      RECT 8.200 0.860 8.370 2.465 ;
      RECT 8.200 2.135 8.370 2.465 ;
      RECT 8.540 0.780 8.710 1.110 ;
      RECT 8.540 0.780 8.710 1.815 ;
      RECT 8.540 1.645 10.645 1.815 ;
      RECT 8.880 0.280 9.050 0.610 ;
      RECT 8.880 0.280 9.050 1.030 ;
      RECT 8.880 2.135 9.050 2.465 ;
      RECT 8.880 2.135 9.050 2.720 ;
      RECT 9.440 0.000 9.610 0.610 ;
      RECT 9.440 0.280 9.610 0.610 ;
      RECT 9.440 2.135 9.610 2.465 ;
      RECT 9.655 0.780 9.825 1.110 ;
      RECT 9.655 0.780 9.825 1.475 ;
      RECT 9.870 1.645 10.040 2.465 ;
      RECT 9.870 2.135 10.040 2.465 ;
      RECT 10.135 0.410 10.305 1.110 ;
      RECT 10.135 0.780 10.305 1.110 ;
      RECT 10.475 0.280 10.645 0.610 ;
      RECT 10.475 0.280 10.645 1.815 ;
      RECT 10.815 0.780 10.985 1.110 ;
      RECT 10.815 0.780 10.985 1.845 ;
      RECT 11.030 2.135 11.200 2.465 ;
      RECT 11.030 2.135 11.200 2.720 ;
      RECT 11.295 0.780 11.465 1.110 ;
      RECT 11.510 2.135 11.680 2.465 ;
      RECT 12.070 0.000 12.240 0.610 ;
      RECT 12.070 0.280 12.240 0.610 ;
      RECT 12.070 2.135 12.240 2.465 ;
      RECT 12.070 2.135 12.240 2.720 ;
      RECT 12.285 0.780 12.455 1.110 ;
    LAYER met1 ;
      RECT 0.135 0.380 0.425 0.610 ;
      RECT 0.135 0.380 1.390 0.610 ;
      RECT 1.100 0.380 1.390 0.610 ;
      RECT 2.025 1.645 2.315 1.875 ;
      RECT 2.025 1.645 11.045 1.875 ;
      RECT 2.865 1.645 3.155 1.875 ;
      RECT 3.205 1.275 3.495 1.505 ;
      RECT 3.205 1.275 9.885 1.505 ;
      RECT 4.105 1.645 4.395 1.875 ;
      RECT 4.445 2.110 4.735 2.340 ;
      RECT 4.445 2.110 6.795 2.340 ;
      RECT 4.785 0.380 5.075 0.610 ;
      RECT 4.785 0.380 10.365 0.610 ;
      RECT 5.000 2.110 5.290 2.340 ;
      RECT 5.265 1.275 5.555 1.505 ;
      RECT 6.165 0.380 6.455 0.610 ;
      RECT 6.505 2.110 6.795 2.340 ;
      RECT 6.845 0.380 7.135 0.610 ;
      RECT 8.140 0.830 8.430 1.060 ;
      RECT 8.140 0.830 12.515 1.060 ;
      RECT 8.820 0.830 9.110 1.060 ;
      RECT 9.380 2.110 9.670 2.340 ;
      RECT 9.380 2.110 11.740 2.340 ;
      RECT 9.595 1.275 9.885 1.505 ;
      RECT 10.075 0.380 10.365 0.610 ;
      RECT 10.755 1.645 11.045 1.875 ;
      RECT 11.235 0.830 11.525 1.060 ;
      RECT 11.450 2.110 11.740 2.340 ;
      RECT 12.225 0.830 12.515 1.060 ;
  END
END wt272__tdc_tap

MACRO wt272__tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN wt272__tiehi 0 0 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.995 0.775 2.420 ;
        RECT 0.625 2.090 0.795 2.420 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.635 1.380 2.805 ;
      RECT 0.195 2.090 0.365 2.420 ;
      RECT 0.195 2.090 0.365 2.720 ;
      RECT 0.235 0.000 0.405 1.325 ;
      RECT 0.235 0.995 0.405 1.325 ;
  END
END wt272__tiehi

MACRO wt272__tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN wt272__tielo 0 0 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 1.110 ;
        RECT 0.625 0.280 0.795 0.610 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.635 1.380 2.805 ;
      RECT 0.195 0.000 0.365 0.610 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.235 0.780 0.405 1.110 ;
      RECT 0.235 0.780 0.405 2.720 ;
  END
END wt272__tielo

MACRO wt272__xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt272__xor2_1 0 0 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE wt272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.780 0.315 1.540 ;
        RECT 0.410 0.780 0.580 1.110 ;
        RECT 0.145 0.780 0.580 1.110 ;
        RECT 2.310 0.780 2.480 1.110 ;
        RECT 2.310 0.780 2.480 1.540 ;
      LAYER met1 ;
        RECT 0.085 1.340 0.375 1.570 ;
        RECT 2.250 1.340 2.540 1.570 ;
        RECT 0.085 1.340 2.540 1.570 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.780 1.695 1.540 ;
        RECT 1.395 0.780 1.565 1.110 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.280 3.535 2.380 ;
        RECT 2.575 0.280 2.745 0.610 ;
        RECT 3.005 1.710 3.175 2.380 ;
        RECT 3.005 1.710 3.535 2.380 ;
      LAYER met1 ;
        RECT 2.515 0.380 2.805 0.610 ;
        RECT 3.305 0.380 3.595 0.610 ;
        RECT 2.515 0.380 3.595 0.610 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 2.635 3.680 2.805 ;
      RECT 0.195 0.280 0.365 0.610 ;
      RECT 0.195 1.710 0.365 2.380 ;
      RECT 0.195 1.710 0.365 2.720 ;
      RECT 0.625 0.000 0.795 0.610 ;
      RECT 0.625 0.280 0.795 0.610 ;
      RECT 1.055 0.280 1.225 0.610 ;
      RECT 1.055 0.280 1.225 2.380 ;
      RECT 1.055 1.710 1.225 2.380 ;
      RECT 1.615 0.000 1.785 0.610 ;
      RECT 1.615 0.280 1.785 0.610 ;
      RECT 1.615 1.710 1.785 2.380 ;
      RECT 2.095 1.710 2.265 2.380 ;
      RECT 2.095 1.710 2.265 2.720 ;
      RECT 2.575 1.710 2.745 2.380 ;
      RECT 2.790 0.780 2.960 1.110 ;
      RECT 3.005 0.000 3.175 0.610 ;
      RECT 3.005 0.280 3.175 0.610 ;
    LAYER met1 ;
      RECT 0.135 0.380 0.425 0.610 ;
      RECT 0.135 0.380 2.375 0.610 ;
      RECT 0.995 0.380 1.285 0.610 ;
      RECT 1.555 2.110 1.845 2.340 ;
      RECT 1.555 2.110 2.805 2.340 ;
      RECT 2.145 0.380 2.375 1.060 ;
      RECT 2.145 0.830 3.020 1.060 ;
      RECT 2.515 2.110 2.805 2.340 ;
      RECT 2.730 0.830 3.020 1.060 ;
  END
END wt272__xor2_1

END LIBRARY
