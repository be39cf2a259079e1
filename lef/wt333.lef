VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wt333__buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__buf_2 0 0 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.780 0.325 2.150 ;
        RECT 0.155 0.780 0.405 1.110 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.780 1.765 2.150 ;
        RECT 1.255 0.280 1.515 0.610 ;
        RECT 1.255 2.320 1.515 2.990 ;
        RECT 1.255 0.280 1.515 2.990 ;
        RECT 1.255 0.780 1.765 2.150 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.245 2.400 3.415 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 0.280 0.745 0.610 ;
      RECT 0.085 2.320 0.365 2.990 ;
      RECT 0.085 2.320 0.745 2.990 ;
      RECT 0.575 0.280 0.745 2.990 ;
      RECT 0.575 0.780 1.000 1.110 ;
      RECT 0.915 0.000 1.085 0.610 ;
      RECT 0.915 0.280 1.085 0.610 ;
      RECT 0.915 2.320 1.085 2.990 ;
      RECT 0.915 2.320 1.085 3.330 ;
      RECT 1.685 0.000 1.945 0.610 ;
      RECT 1.685 0.280 1.945 0.610 ;
      RECT 1.685 2.320 1.945 2.990 ;
      RECT 1.685 2.320 1.945 3.330 ;
  END
END wt333__buf_2

MACRO wt333__clkbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__clkbuf_4 0 0 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.780 0.805 1.110 ;
        RECT 0.535 0.780 0.705 1.110 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.780 1.765 2.150 ;
        RECT 1.355 0.280 1.595 0.610 ;
        RECT 2.125 0.280 2.385 0.610 ;
        RECT 1.355 2.320 1.595 2.990 ;
        RECT 2.125 2.320 2.385 2.990 ;
        RECT 1.355 0.280 1.595 2.990 ;
        RECT 2.125 0.280 2.385 2.990 ;
        RECT 1.355 0.780 2.385 0.950 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.000 3.245 3.360 3.415 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 0.280 0.365 2.990 ;
      RECT 0.085 1.280 1.185 2.060 ;
      RECT 0.085 2.320 0.365 2.990 ;
      RECT 0.535 0.000 0.795 0.610 ;
      RECT 0.535 0.280 0.795 0.610 ;
      RECT 0.535 2.320 0.795 2.990 ;
      RECT 0.535 2.320 0.795 3.330 ;
      RECT 0.975 0.780 1.185 2.060 ;
      RECT 1.765 0.000 1.955 0.610 ;
      RECT 1.765 0.280 1.955 0.610 ;
      RECT 1.765 2.320 1.955 2.990 ;
      RECT 1.765 2.320 1.955 3.330 ;
      RECT 2.555 0.000 2.815 0.610 ;
      RECT 2.555 0.280 2.815 0.610 ;
      RECT 2.555 2.320 2.815 2.990 ;
      RECT 2.555 2.320 2.815 3.330 ;
  END
END wt333__clkbuf_4

MACRO wt333__dffr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__dffr_1 0 0 ;
  SIZE 11.520 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.780 0.805 2.085 ;
        RECT 0.635 0.780 0.805 1.110 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.280 2.245 1.030 ;
        RECT 2.075 0.280 2.245 0.610 ;
        RECT 3.915 2.745 4.085 3.075 ;
        RECT 3.915 0.860 4.085 3.075 ;
      LAYER met1 ;
        RECT 0.975 0.830 2.305 1.060 ;
        RECT 0.975 0.830 4.145 1.060 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.915 0.780 6.085 2.085 ;
        RECT 5.915 0.780 6.085 1.110 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.715 0.280 10.885 3.075 ;
        RECT 10.715 0.280 10.885 0.610 ;
        RECT 10.715 2.745 10.885 3.075 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.520 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 11.520 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 11.520 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 11.520 0.085 ;
      RECT 0.000 3.245 11.520 3.415 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 0.280 0.365 3.075 ;
      RECT 0.085 2.745 0.365 3.075 ;
      RECT 0.535 0.000 0.795 0.610 ;
      RECT 0.535 0.280 0.795 0.610 ;
      RECT 0.535 2.745 0.795 3.075 ;
      RECT 0.535 2.745 0.795 3.330 ;
      RECT 0.975 0.780 1.285 1.110 ;
      RECT 0.975 0.780 1.285 2.455 ;
      RECT 1.455 0.280 1.625 0.610 ;
      RECT 1.455 0.280 1.625 3.075 ;
      RECT 1.455 2.745 1.625 3.075 ;
      RECT 1.795 2.745 2.185 3.075 ;
      RECT 1.795 2.745 2.185 3.330 ;
      RECT 2.415 0.780 2.585 1.110 ;
      RECT 2.415 0.780 2.585 2.455 ;
      RECT 2.755 0.280 2.925 0.610 ;
      RECT 2.755 0.280 2.925 2.920 ;
      RECT 3.095 0.410 3.265 1.110 ;
      RECT 3.095 0.780 3.265 1.110 ;
      RECT 3.095 2.745 3.355 3.075 ;
      RECT 3.435 0.000 3.900 0.610 ;
      RECT 3.435 0.280 3.900 0.610 ;
      RECT 3.435 0.780 3.745 1.110 ;
      RECT 3.435 0.780 3.745 2.085 ;
      RECT 4.070 0.280 4.460 0.610 ;
      RECT 4.255 2.745 4.645 3.075 ;
      RECT 4.255 2.745 4.645 3.330 ;
      RECT 4.815 0.780 4.985 1.110 ;
      RECT 4.815 0.780 4.985 2.920 ;
      RECT 5.155 0.410 5.325 3.075 ;
      RECT 5.155 2.745 5.325 3.075 ;
      RECT 5.495 0.000 5.755 0.610 ;
      RECT 5.495 0.280 5.755 0.610 ;
      RECT 5.495 2.745 5.755 3.075 ;
      RECT 5.495 2.745 5.755 3.330 ;
      RECT 6.255 0.860 6.485 3.075 ;
      RECT 6.255 2.745 6.485 3.075 ;
      RECT 6.655 0.780 6.825 1.110 ;
      RECT 6.655 0.780 6.825 2.425 ;
      RECT 6.655 2.255 8.700 2.425 ;
      RECT 6.655 2.745 6.855 3.075 ;
      RECT 6.655 2.745 6.855 3.330 ;
      RECT 6.995 0.280 7.165 0.610 ;
      RECT 6.995 0.280 7.165 1.030 ;
      RECT 7.025 2.745 7.415 3.075 ;
      RECT 7.335 0.000 7.725 0.610 ;
      RECT 7.335 0.280 7.725 0.610 ;
      RECT 7.335 0.780 7.505 1.110 ;
      RECT 7.335 0.780 7.505 2.085 ;
      RECT 7.585 2.255 8.155 3.075 ;
      RECT 7.585 2.745 8.155 3.075 ;
      RECT 7.895 0.410 8.360 1.110 ;
      RECT 7.895 0.780 8.360 1.110 ;
      RECT 8.325 2.745 9.130 3.075 ;
      RECT 8.325 2.745 9.130 3.330 ;
      RECT 8.530 0.280 8.700 0.610 ;
      RECT 8.530 0.280 8.700 2.425 ;
      RECT 8.870 0.000 9.675 0.610 ;
      RECT 8.870 0.280 9.675 0.610 ;
      RECT 8.870 0.780 9.040 1.110 ;
      RECT 8.870 0.780 9.040 2.455 ;
      RECT 9.210 0.780 9.520 1.110 ;
      RECT 9.300 2.745 9.675 3.075 ;
      RECT 9.690 0.780 10.000 1.110 ;
      RECT 9.845 2.745 10.235 3.075 ;
      RECT 9.845 2.745 10.235 3.330 ;
    LAYER met1 ;
      RECT 0.070 2.255 0.360 2.485 ;
      RECT 0.070 2.255 1.205 2.485 ;
      RECT 0.070 2.255 2.645 2.485 ;
      RECT 0.070 2.255 9.100 2.485 ;
      RECT 0.070 2.720 2.985 2.950 ;
      RECT 0.070 2.720 3.345 2.950 ;
      RECT 0.070 2.720 5.045 2.950 ;
      RECT 0.975 1.885 1.685 2.115 ;
      RECT 0.975 1.885 3.665 2.115 ;
      RECT 0.975 1.885 7.565 2.115 ;
      RECT 2.415 0.380 3.325 0.610 ;
      RECT 2.415 0.380 4.300 0.610 ;
      RECT 2.415 0.380 5.385 0.610 ;
      RECT 2.415 0.380 8.125 0.610 ;
      RECT 5.185 2.720 7.255 2.950 ;
      RECT 5.185 2.720 9.530 2.950 ;
      RECT 6.255 0.830 6.545 1.060 ;
      RECT 6.255 0.830 7.225 1.060 ;
      RECT 6.255 0.830 9.440 1.060 ;
      RECT 6.255 0.830 9.920 1.060 ;
      RECT 6.255 1.885 7.565 2.115 ;
  END
END wt333__dffr_1

MACRO wt333__dly_coarse
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__dly_coarse 0 0 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.780 2.245 1.285 ;
        RECT 1.455 0.780 2.140 1.110 ;
        RECT 1.455 0.780 2.245 1.110 ;
        RECT 4.335 0.780 4.535 1.110 ;
      LAYER met1 ;
        RECT 0.975 0.800 1.655 1.090 ;
        RECT 4.335 0.800 4.565 1.090 ;
        RECT 0.975 0.380 4.565 0.610 ;
        RECT 0.975 0.380 1.655 1.090 ;
        RECT 4.335 0.380 4.565 1.090 ;
    END
  END IN
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.780 0.805 2.150 ;
        RECT 0.635 0.780 0.805 1.110 ;
        RECT 4.705 0.780 5.160 1.110 ;
      LAYER met1 ;
        RECT 0.070 0.800 0.835 1.090 ;
        RECT 4.705 0.800 4.935 1.090 ;
        RECT 0.070 1.230 4.935 2.070 ;
        RECT 0.070 0.800 0.835 2.070 ;
        RECT 4.705 0.800 4.935 2.070 ;
    END
  END EN
  PIN RET
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 0.780 3.685 1.285 ;
        RECT 2.835 0.780 3.580 1.110 ;
        RECT 2.835 0.780 3.685 1.110 ;
    END
  END RET
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 0.280 5.605 2.235 ;
        RECT 4.675 0.280 5.365 0.610 ;
        RECT 4.515 2.405 4.935 3.075 ;
        RECT 4.675 0.280 5.605 0.610 ;
        RECT 4.515 2.065 4.935 3.075 ;
        RECT 4.515 2.065 5.605 2.235 ;
    END
  END OUT
  PIN RETO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 0.280 4.165 2.235 ;
        RECT 3.095 0.280 3.785 0.610 ;
        RECT 3.075 2.405 3.355 3.075 ;
        RECT 3.095 0.280 4.165 0.610 ;
        RECT 3.075 2.065 3.355 3.075 ;
        RECT 3.075 2.065 4.165 2.235 ;
    END
  END RETO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.760 0.085 ;
      RECT 0.000 3.245 5.760 3.415 ;
      RECT 0.085 0.000 0.365 0.610 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 2.320 0.365 2.990 ;
      RECT 0.085 2.320 0.365 3.330 ;
      RECT 0.535 0.280 0.795 0.610 ;
      RECT 0.535 0.280 1.145 0.610 ;
      RECT 0.535 2.320 0.795 2.990 ;
      RECT 0.535 2.320 1.145 2.990 ;
      RECT 0.975 0.280 1.145 2.990 ;
      RECT 0.975 0.780 1.285 1.110 ;
      RECT 1.315 0.000 1.485 0.610 ;
      RECT 1.315 0.280 1.485 0.610 ;
      RECT 1.315 2.405 1.485 3.075 ;
      RECT 1.315 2.405 1.485 3.330 ;
      RECT 1.655 0.280 2.345 0.610 ;
      RECT 1.655 0.280 2.585 0.610 ;
      RECT 1.655 2.065 1.915 3.075 ;
      RECT 1.655 2.065 2.585 2.235 ;
      RECT 1.655 2.405 1.915 3.075 ;
      RECT 2.085 2.405 2.345 3.075 ;
      RECT 2.085 2.405 2.345 3.330 ;
      RECT 2.415 0.280 2.585 2.235 ;
      RECT 2.415 0.780 2.665 1.110 ;
      RECT 2.515 2.405 2.905 3.075 ;
      RECT 2.515 2.405 2.905 3.330 ;
      RECT 2.755 0.000 2.925 0.610 ;
      RECT 2.755 0.280 2.925 0.610 ;
      RECT 3.525 2.405 3.785 3.075 ;
      RECT 3.525 2.405 3.785 3.330 ;
      RECT 3.955 2.405 4.345 3.075 ;
      RECT 3.955 2.405 4.345 3.330 ;
      RECT 4.335 0.000 4.505 0.610 ;
      RECT 4.335 0.280 4.505 0.610 ;
      RECT 5.105 2.405 5.365 3.075 ;
      RECT 5.105 2.405 5.365 3.330 ;
  END
END wt333__dly_coarse

MACRO wt333__dly_trim1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__dly_trim1 0 0 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.995 1.285 2.150 ;
        RECT 0.865 0.995 1.145 1.325 ;
        RECT 0.865 0.995 1.285 1.325 ;
    END
  END A
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.995 1.765 2.150 ;
        RECT 1.455 0.995 1.625 1.325 ;
        RECT 1.455 0.995 1.765 1.325 ;
    END
  END T0
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.280 0.325 2.990 ;
        RECT 0.155 0.280 0.365 0.610 ;
        RECT 0.155 2.320 0.365 2.990 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.000 3.245 3.360 3.415 ;
      RECT 0.495 0.995 0.695 1.325 ;
      RECT 0.535 0.000 0.795 0.610 ;
      RECT 0.535 0.280 0.795 0.610 ;
      RECT 0.535 2.320 0.795 2.990 ;
      RECT 0.535 2.320 0.795 3.330 ;
      RECT 0.965 0.280 1.300 0.610 ;
      RECT 0.965 2.320 1.300 2.990 ;
      RECT 1.470 0.280 1.780 0.610 ;
      RECT 1.935 0.995 2.615 1.325 ;
      RECT 1.950 0.000 2.340 0.610 ;
      RECT 1.950 0.280 2.340 0.610 ;
      RECT 2.510 0.000 2.770 0.610 ;
      RECT 2.510 0.280 2.770 0.610 ;
    LAYER met1 ;
      RECT 0.495 0.380 0.725 2.550 ;
      RECT 0.495 0.380 1.165 0.670 ;
      RECT 0.495 1.015 0.725 1.305 ;
      RECT 0.495 2.260 1.165 2.550 ;
      RECT 1.455 0.380 1.685 0.670 ;
      RECT 1.455 0.380 1.685 1.305 ;
      RECT 1.455 1.015 2.165 1.305 ;
      RECT 1.935 1.015 2.165 1.305 ;
  END
END wt333__dly_trim1

MACRO wt333__dly_trim2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__dly_trim2 0 0 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.995 1.285 2.150 ;
        RECT 0.865 0.995 1.145 1.325 ;
        RECT 0.865 0.995 1.285 1.325 ;
    END
  END A
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.995 1.765 2.150 ;
        RECT 1.455 0.995 1.625 1.325 ;
        RECT 1.455 0.995 1.765 1.325 ;
    END
  END T0
  PIN T1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 0.995 4.165 2.150 ;
        RECT 3.995 0.995 4.565 1.325 ;
    END
  END T1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.280 0.325 2.990 ;
        RECT 0.155 0.280 0.365 0.610 ;
        RECT 0.155 2.320 0.365 2.990 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.280 0.085 ;
      RECT 0.000 3.245 5.280 3.415 ;
      RECT 0.495 0.995 0.695 1.325 ;
      RECT 0.535 0.000 0.795 0.610 ;
      RECT 0.535 0.280 0.795 0.610 ;
      RECT 0.535 2.320 0.795 2.990 ;
      RECT 0.535 2.320 0.795 3.330 ;
      RECT 0.965 0.280 1.300 0.610 ;
      RECT 0.965 2.320 1.300 2.990 ;
      RECT 1.470 0.280 1.780 0.610 ;
      RECT 1.935 0.995 2.615 1.325 ;
      RECT 1.950 0.000 2.340 0.610 ;
      RECT 1.950 0.280 2.340 0.610 ;
      RECT 2.510 0.000 2.770 0.610 ;
      RECT 2.510 0.280 2.770 0.610 ;
      RECT 2.785 0.995 3.095 1.325 ;
      RECT 2.940 0.000 3.250 0.610 ;
      RECT 2.940 0.280 3.250 0.610 ;
      RECT 3.265 0.995 3.575 1.325 ;
      RECT 3.420 0.000 3.730 0.610 ;
      RECT 3.420 0.280 3.730 0.610 ;
      RECT 3.900 0.280 4.290 0.610 ;
      RECT 4.460 0.280 4.720 0.610 ;
    LAYER met1 ;
      RECT 0.495 0.380 0.725 2.550 ;
      RECT 0.495 0.380 1.165 0.670 ;
      RECT 0.495 1.015 0.725 1.305 ;
      RECT 0.495 2.260 1.165 2.550 ;
      RECT 0.495 2.260 4.660 2.550 ;
      RECT 1.455 0.380 1.685 0.670 ;
      RECT 1.455 0.380 1.685 1.305 ;
      RECT 1.455 1.015 2.165 1.305 ;
      RECT 1.935 1.015 2.165 1.305 ;
      RECT 2.305 0.380 4.100 0.670 ;
      RECT 2.305 0.380 4.100 1.305 ;
      RECT 2.305 1.015 2.985 1.305 ;
      RECT 2.305 1.015 3.465 1.305 ;
      RECT 2.305 1.015 4.100 1.305 ;
      RECT 4.335 0.380 4.660 0.670 ;
      RECT 4.335 0.380 4.660 2.550 ;
  END
END wt333__dly_trim2

MACRO wt333__einv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__einv_1 0 0 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.995 2.245 2.150 ;
        RECT 1.600 0.995 2.245 1.325 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.780 0.805 1.015 ;
        RECT 0.535 0.845 0.865 1.015 ;
    END
  END TE
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.280 2.725 2.990 ;
        RECT 0.965 0.280 2.065 0.610 ;
        RECT 0.965 2.320 2.065 2.990 ;
        RECT 0.965 0.280 2.725 0.610 ;
        RECT 0.965 2.320 2.725 2.990 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.880 0.085 ;
      RECT 0.000 3.245 2.880 3.415 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 0.280 0.365 2.990 ;
      RECT 0.085 1.185 1.430 1.355 ;
      RECT 0.085 2.320 0.365 2.990 ;
      RECT 0.535 0.000 0.795 0.610 ;
      RECT 0.535 0.280 0.795 0.610 ;
      RECT 0.535 2.320 0.795 2.990 ;
      RECT 0.535 2.320 0.795 3.330 ;
      RECT 1.035 0.995 1.430 1.325 ;
  END
END wt333__einv_1

MACRO wt333__fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN wt333__fill_1 0 0 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
END wt333__fill_1

MACRO wt333__fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN wt333__fill_2 0 0 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
END wt333__fill_2

MACRO wt333__fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN wt333__fill_4 0 0 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
END wt333__fill_4

MACRO wt333__fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN wt333__fill_8 0 0 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
END wt333__fill_8

MACRO wt333__inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__inv_1 0 0 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.780 0.805 2.150 ;
        RECT 0.635 0.780 0.805 1.110 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.280 1.285 2.990 ;
        RECT 0.535 0.280 0.795 0.610 ;
        RECT 0.535 2.320 0.795 2.990 ;
        RECT 0.535 0.280 1.285 0.610 ;
        RECT 0.535 2.320 1.285 2.990 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.245 1.440 3.415 ;
      RECT 0.085 0.000 0.365 0.610 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 2.320 0.365 2.990 ;
      RECT 0.085 2.320 0.365 3.330 ;
  END
END wt333__inv_1

MACRO wt333__inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__inv_2 0 0 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.780 1.285 2.150 ;
        RECT 1.115 0.780 1.285 1.110 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.280 0.805 2.990 ;
        RECT 0.635 0.280 0.805 0.610 ;
        RECT 0.635 2.320 0.805 2.990 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.000 3.245 1.920 3.415 ;
      RECT 0.085 0.000 0.365 0.610 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 2.320 0.365 2.990 ;
      RECT 0.085 2.320 0.365 3.330 ;
      RECT 0.975 0.000 1.235 0.610 ;
      RECT 0.975 0.280 1.235 0.610 ;
      RECT 0.975 2.320 1.235 2.990 ;
      RECT 0.975 2.320 1.235 3.330 ;
  END
END wt333__inv_2

MACRO wt333__inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__inv_4 0 0 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.780 1.285 1.200 ;
        RECT 1.115 0.780 1.285 1.110 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.280 0.805 2.990 ;
        RECT 0.635 0.280 0.805 0.610 ;
        RECT 1.455 0.280 1.665 0.610 ;
        RECT 0.635 2.320 0.805 2.990 ;
        RECT 1.455 2.320 1.665 2.990 ;
        RECT 1.455 0.280 1.665 2.990 ;
        RECT 0.635 1.980 1.665 2.150 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.245 2.400 3.415 ;
      RECT 0.085 0.000 0.365 0.610 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 2.320 0.365 2.990 ;
      RECT 0.085 2.320 0.365 3.330 ;
      RECT 0.975 0.000 1.235 0.610 ;
      RECT 0.975 0.280 1.235 0.610 ;
      RECT 0.975 2.320 1.235 2.990 ;
      RECT 0.975 2.320 1.235 3.330 ;
      RECT 1.835 0.000 2.095 0.610 ;
      RECT 1.835 0.280 2.095 0.610 ;
      RECT 1.835 2.320 2.095 2.990 ;
      RECT 1.835 2.320 2.095 3.330 ;
  END
END wt333__inv_4

MACRO wt333__mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__mux2_1 0 0 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.780 2.725 1.110 ;
        RECT 2.160 0.780 2.555 1.110 ;
        RECT 2.160 0.780 2.725 1.110 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.780 1.285 1.110 ;
        RECT 1.115 0.780 1.990 1.110 ;
      LAYER met1 ;
        RECT 1.005 0.830 1.345 1.060 ;
        RECT 1.005 0.800 1.345 1.090 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.780 0.805 1.110 ;
        RECT 0.535 0.780 0.705 1.110 ;
        RECT 0.535 0.780 0.805 1.110 ;
      LAYER met1 ;
        RECT 0.070 0.830 0.865 1.060 ;
        RECT 0.070 0.800 0.865 1.090 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 0.280 4.645 2.990 ;
        RECT 3.835 0.280 4.095 0.610 ;
        RECT 3.835 2.320 4.095 2.990 ;
        RECT 3.835 0.280 4.645 0.610 ;
        RECT 3.835 2.320 4.645 2.990 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 4.800 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 4.800 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.800 0.085 ;
      RECT 0.000 3.245 4.800 3.415 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 0.280 0.365 2.990 ;
      RECT 0.085 1.890 3.065 2.060 ;
      RECT 0.085 2.320 0.365 2.990 ;
      RECT 0.535 0.000 0.795 0.610 ;
      RECT 0.535 0.280 0.795 0.610 ;
      RECT 0.535 2.320 0.795 2.990 ;
      RECT 0.535 2.320 0.795 3.330 ;
      RECT 0.965 0.000 1.355 0.610 ;
      RECT 0.965 0.280 1.355 0.610 ;
      RECT 0.965 2.320 1.355 2.990 ;
      RECT 1.525 0.280 2.215 0.610 ;
      RECT 1.525 2.320 1.785 2.990 ;
      RECT 1.525 2.320 1.785 3.330 ;
      RECT 1.955 2.320 2.215 2.990 ;
      RECT 2.385 0.000 3.105 0.610 ;
      RECT 2.385 0.280 3.105 0.610 ;
      RECT 2.385 2.320 2.645 2.990 ;
      RECT 2.815 2.320 3.105 2.990 ;
      RECT 2.895 0.780 3.065 1.110 ;
      RECT 2.895 0.780 3.065 2.060 ;
      RECT 3.235 0.780 3.545 1.110 ;
      RECT 3.235 0.780 3.545 2.150 ;
      RECT 3.275 0.000 3.665 0.610 ;
      RECT 3.275 0.280 3.665 0.610 ;
      RECT 3.275 2.320 3.665 2.990 ;
      RECT 3.275 2.320 3.665 3.330 ;
    LAYER met1 ;
      RECT 0.070 2.720 1.195 2.950 ;
      RECT 0.070 2.720 2.185 2.950 ;
      RECT 0.070 2.720 3.045 2.950 ;
      RECT 1.485 0.380 1.775 0.610 ;
      RECT 1.485 0.380 1.775 2.550 ;
      RECT 1.485 1.920 3.435 2.210 ;
      RECT 1.485 1.920 3.435 2.550 ;
      RECT 1.485 2.260 2.585 2.550 ;
      RECT 1.485 2.260 3.435 2.550 ;
  END
END wt333__mux2_1

MACRO wt333__nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__nand2_1 0 0 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.780 0.325 2.235 ;
        RECT 0.155 0.780 0.405 1.110 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.780 1.285 1.285 ;
        RECT 0.575 0.780 1.020 1.110 ;
        RECT 0.575 0.780 1.285 1.110 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.280 1.765 2.235 ;
        RECT 0.535 0.280 1.225 0.610 ;
        RECT 0.535 2.405 0.795 3.075 ;
        RECT 0.535 0.280 1.765 0.610 ;
        RECT 0.535 2.065 0.795 3.075 ;
        RECT 0.535 2.065 1.765 2.235 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.000 3.245 1.920 3.415 ;
      RECT 0.085 0.000 0.365 0.610 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 2.405 0.365 3.075 ;
      RECT 0.085 2.405 0.365 3.330 ;
      RECT 0.965 2.405 1.225 3.075 ;
      RECT 0.965 2.405 1.225 3.330 ;
  END
END wt333__nand2_1

MACRO wt333__tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN wt333__tap 0 0 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.000 3.245 0.480 3.415 ;
      RECT 0.085 0.000 0.305 0.505 ;
      RECT 0.085 2.825 0.305 3.330 ;
  END
END wt333__tap

MACRO wt333__tdc_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__tdc_tap 0 0 ;
  SIZE 12.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.780 0.805 2.085 ;
        RECT 0.635 0.780 0.805 1.110 ;
    END
  END D
  PIN DO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.280 1.765 3.075 ;
        RECT 1.595 0.280 1.765 0.610 ;
        RECT 3.715 0.280 4.105 0.610 ;
        RECT 1.595 2.745 1.765 3.075 ;
        RECT 5.775 2.745 5.945 3.075 ;
        RECT 3.715 0.280 4.105 1.030 ;
        RECT 5.775 0.860 5.945 3.075 ;
      LAYER met1 ;
        RECT 0.975 0.830 1.825 1.060 ;
        RECT 2.895 0.830 3.945 1.060 ;
        RECT 2.895 0.830 6.005 1.060 ;
        RECT 0.975 0.830 6.005 1.060 ;
    END
  END DO
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.780 2.725 2.085 ;
        RECT 2.555 0.780 2.725 1.110 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.355 0.780 7.525 2.085 ;
        RECT 7.355 0.780 7.525 1.110 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.155 0.280 12.325 3.075 ;
        RECT 12.155 0.280 12.325 0.610 ;
        RECT 12.155 2.745 12.325 3.075 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.960 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 12.960 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 12.960 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 12.960 0.085 ;
      RECT 0.000 3.245 12.960 3.415 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 0.280 0.365 3.075 ;
      RECT 0.085 2.745 0.365 3.075 ;
      RECT 0.535 0.000 0.795 0.610 ;
      RECT 0.535 0.280 0.795 0.610 ;
      RECT 0.535 2.745 0.795 3.075 ;
      RECT 0.535 2.745 0.795 3.330 ;
      RECT 0.975 0.410 1.285 1.110 ;
      RECT 0.975 0.780 1.285 1.110 ;
      RECT 1.935 0.280 2.325 0.610 ;
      RECT 1.935 0.280 2.325 3.075 ;
      RECT 1.935 2.745 2.325 3.075 ;
      RECT 2.495 0.000 2.755 0.610 ;
      RECT 2.495 0.280 2.755 0.610 ;
      RECT 2.495 2.745 2.755 3.075 ;
      RECT 2.495 2.745 2.755 3.330 ;
      RECT 2.895 0.780 3.205 1.110 ;
      RECT 2.895 0.780 3.205 2.455 ;
      RECT 3.375 0.280 3.545 0.610 ;
      RECT 3.375 0.280 3.545 3.075 ;
      RECT 3.375 2.745 3.545 3.075 ;
      RECT 3.715 2.745 4.105 3.075 ;
      RECT 3.715 2.745 4.105 3.330 ;
      RECT 4.275 0.780 4.445 1.110 ;
      RECT 4.275 0.780 4.445 2.455 ;
      RECT 4.615 0.280 4.785 0.610 ;
      RECT 4.615 0.280 4.785 2.920 ;
      RECT 4.955 0.410 5.125 1.110 ;
      RECT 4.955 0.780 5.125 1.110 ;
      RECT 4.955 2.745 5.215 3.075 ;
      RECT 5.295 0.000 5.760 0.610 ;
      RECT 5.295 0.280 5.760 0.610 ;
      RECT 5.295 0.780 5.605 1.110 ;
      RECT 5.295 0.780 5.605 2.085 ;
      RECT 5.930 0.280 6.320 0.610 ;
      RECT 6.115 2.745 6.505 3.075 ;
      RECT 6.115 2.745 6.505 3.330 ;
      RECT 6.675 0.780 6.845 1.110 ;
      RECT 6.675 0.780 6.845 2.920 ;
      RECT 7.015 0.410 7.185 3.075 ;
      RECT 7.015 2.745 7.185 3.075 ;
      RECT 7.355 0.000 7.615 0.610 ;
      RECT 7.355 0.280 7.615 0.610 ;
      RECT 7.355 2.745 7.615 3.075 ;
      RECT 7.355 2.745 7.615 3.330 ;
      RECT 7.785 0.860 8.045 3.075 ;
      RECT 7.785 2.745 8.045 3.075 ;
      RECT 8.215 0.780 8.385 1.110 ;
      RECT 8.215 0.780 8.385 2.425 ;
      RECT 8.215 2.255 10.260 2.425 ;
      RECT 8.215 2.745 8.475 3.075 ;
      RECT 8.215 2.745 8.475 3.330 ;
      RECT 8.555 0.280 8.725 0.610 ;
      RECT 8.555 0.280 8.725 1.030 ;
      RECT 8.645 2.745 9.035 3.075 ;
      RECT 8.895 0.000 9.285 0.610 ;
      RECT 8.895 0.280 9.285 0.610 ;
      RECT 8.895 0.780 9.065 1.110 ;
      RECT 8.895 0.780 9.065 2.085 ;
      RECT 9.205 2.255 9.715 3.075 ;
      RECT 9.205 2.745 9.715 3.075 ;
      RECT 9.455 0.410 9.920 1.110 ;
      RECT 9.455 0.780 9.920 1.110 ;
      RECT 9.885 2.745 10.690 3.075 ;
      RECT 9.885 2.745 10.690 3.330 ;
      RECT 10.090 0.280 10.260 0.610 ;
      RECT 10.090 0.280 10.260 2.425 ;
      RECT 10.430 0.000 11.235 0.610 ;
      RECT 10.430 0.280 11.235 0.610 ;
      RECT 10.430 0.780 10.600 1.110 ;
      RECT 10.430 0.780 10.600 2.455 ;
      RECT 10.770 0.780 11.080 1.110 ;
      RECT 10.860 2.745 11.235 3.075 ;
      RECT 11.250 0.780 11.560 1.110 ;
      RECT 11.405 2.745 11.795 3.075 ;
      RECT 11.405 2.745 11.795 3.330 ;
    LAYER met1 ;
      RECT 0.070 0.380 0.360 0.610 ;
      RECT 0.070 0.380 1.205 0.610 ;
      RECT 1.935 0.380 5.185 0.610 ;
      RECT 1.935 0.380 6.160 0.610 ;
      RECT 1.935 0.380 7.245 0.610 ;
      RECT 1.935 0.380 9.685 0.610 ;
      RECT 1.935 2.255 2.225 2.485 ;
      RECT 1.935 2.255 3.125 2.485 ;
      RECT 1.935 2.255 4.505 2.485 ;
      RECT 1.935 2.255 10.660 2.485 ;
      RECT 1.935 2.720 4.845 2.950 ;
      RECT 1.935 2.720 5.205 2.950 ;
      RECT 1.935 2.720 6.905 2.950 ;
      RECT 2.895 1.885 3.605 2.115 ;
      RECT 2.895 1.885 5.525 2.115 ;
      RECT 2.895 1.885 9.125 2.115 ;
      RECT 7.045 2.720 8.875 2.950 ;
      RECT 7.045 2.720 11.090 2.950 ;
      RECT 7.695 0.830 8.015 1.060 ;
      RECT 7.695 0.830 8.785 1.060 ;
      RECT 7.695 0.830 11.000 1.060 ;
      RECT 7.695 0.830 11.480 1.060 ;
      RECT 7.695 1.885 9.125 2.115 ;
  END
END wt333__tdc_tap

MACRO wt333__tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN wt333__tiehi 0 0 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.995 0.805 3.030 ;
        RECT 0.635 2.700 0.805 3.030 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.245 1.440 3.415 ;
      RECT 0.085 0.000 0.405 1.325 ;
      RECT 0.085 0.995 0.405 1.325 ;
      RECT 0.085 2.700 0.365 3.030 ;
      RECT 0.085 2.700 0.365 3.330 ;
  END
END wt333__tiehi

MACRO wt333__tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN wt333__tielo 0 0 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.280 0.805 1.110 ;
        RECT 0.635 0.280 0.805 0.610 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.245 1.440 3.415 ;
      RECT 0.085 0.000 0.365 0.610 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 0.780 0.405 1.110 ;
      RECT 0.085 0.780 0.405 3.330 ;
  END
END wt333__tielo

MACRO wt333__xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wt333__xor2_1 0 0 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE wt333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.780 0.325 2.150 ;
        RECT 0.155 0.780 0.405 1.110 ;
        RECT 1.935 0.780 2.420 1.110 ;
        RECT 1.935 0.780 2.420 2.150 ;
      LAYER met1 ;
        RECT 0.070 1.950 0.385 2.180 ;
        RECT 1.935 1.950 2.225 2.180 ;
        RECT 0.070 1.950 2.225 2.180 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.780 1.765 2.150 ;
        RECT 1.395 0.780 1.595 1.110 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 0.280 3.685 2.990 ;
        RECT 1.955 0.280 2.645 0.610 ;
        RECT 2.815 2.320 3.075 2.990 ;
        RECT 2.815 2.320 3.685 2.990 ;
      LAYER met1 ;
        RECT 2.215 0.380 2.505 0.610 ;
        RECT 2.215 0.380 3.745 0.610 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.840 0.085 ;
      RECT 0.000 3.245 3.840 3.415 ;
      RECT 0.085 0.280 0.365 0.610 ;
      RECT 0.085 2.320 0.365 2.990 ;
      RECT 0.085 2.320 0.365 3.330 ;
      RECT 0.535 0.000 0.795 0.610 ;
      RECT 0.535 0.280 0.795 0.610 ;
      RECT 0.965 0.280 1.225 0.610 ;
      RECT 0.965 0.280 1.225 2.990 ;
      RECT 0.965 2.320 1.225 2.990 ;
      RECT 1.395 0.000 1.785 0.610 ;
      RECT 1.395 0.280 1.785 0.610 ;
      RECT 1.395 2.320 1.785 2.990 ;
      RECT 1.955 2.320 2.215 2.990 ;
      RECT 1.955 2.320 2.215 3.330 ;
      RECT 2.385 2.320 2.645 2.990 ;
      RECT 2.590 0.780 2.900 1.110 ;
      RECT 2.815 0.000 3.075 0.610 ;
      RECT 2.815 0.280 3.075 0.610 ;
    LAYER met1 ;
      RECT 0.070 0.380 0.360 0.610 ;
      RECT 0.070 0.380 1.195 0.610 ;
      RECT 0.070 0.380 2.075 0.610 ;
      RECT 0.070 2.720 1.625 2.950 ;
      RECT 0.070 2.720 2.615 2.950 ;
      RECT 1.935 0.380 2.075 1.060 ;
      RECT 1.935 0.830 2.820 1.060 ;
  END
END wt333__xor2_1

END LIBRARY
