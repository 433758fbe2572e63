# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia3_stage
    CLASS BLOCK  ;
    FOREIGN tia3_stage -0.180 -3.920 ;
    ORIGIN 0.180 3.920 ;
    SIZE 10.030 BY 12.140 ;
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.785 0.140 7.885 0.540 ;
        END
    END out
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.155 0.680 1.475 1.080 ;
        END
    END in
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 1.200 -3.795 3.950 -3.365 ;
                RECT 6.980 -3.740 8.470 -3.310 ;
                RECT 5.150 -0.290 5.780 0.000 ;
                RECT 1.200 -3.365 3.950 -2.965 ;
                RECT 1.200 -3.365 1.430 -1.455 ;
                RECT 2.460 -3.365 2.690 -1.455 ;
                RECT 3.720 -3.365 3.950 -1.455 ;
                RECT 0.000 -3.795 5.150 -3.505 ;
                RECT 0.000 -0.290 5.150 0.000 ;
                RECT 0.000 -3.505 0.290 -0.290 ;
                RECT 4.860 -3.505 5.150 -0.290 ;
                RECT 6.980 -3.310 8.470 -2.910 ;
                RECT 6.980 -3.310 7.210 -1.400 ;
                RECT 8.240 -3.310 8.470 -1.400 ;
                RECT 5.780 -3.740 9.670 -3.450 ;
                RECT 5.780 -0.290 9.670 0.000 ;
                RECT 5.780 -3.450 6.070 -0.290 ;
                RECT 9.380 -3.450 9.670 -0.290 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 1.200 7.570 3.950 8.040 ;
                RECT 6.980 7.165 8.470 7.595 ;
                RECT 5.150 1.220 5.780 1.510 ;
                RECT 1.200 7.170 3.950 7.570 ;
                RECT 1.200 2.780 1.430 7.570 ;
                RECT 2.460 2.780 2.690 7.570 ;
                RECT 3.720 2.780 3.950 7.570 ;
                RECT 0.000 7.750 5.150 8.040 ;
                RECT 0.000 1.220 5.150 1.510 ;
                RECT 0.000 1.510 0.290 7.750 ;
                RECT 4.860 1.510 5.150 7.750 ;
                RECT 6.980 6.765 8.470 7.165 ;
                RECT 6.980 2.735 7.210 7.165 ;
                RECT 8.240 2.735 8.470 7.165 ;
                RECT 5.780 7.305 9.670 7.595 ;
                RECT 5.780 1.220 9.670 1.510 ;
                RECT 5.780 1.510 6.070 7.305 ;
                RECT 9.380 1.510 9.670 7.305 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 1.230 -2.815 1.400 -1.465 ;
            RECT 1.860 -2.815 2.030 -1.465 ;
            RECT 2.490 -2.815 2.660 -1.465 ;
            RECT 3.120 -2.815 3.290 -1.465 ;
            RECT 3.750 -2.815 3.920 -1.465 ;
            RECT 0.600 -2.815 0.770 -1.465 ;
            RECT 4.380 -2.815 4.550 -1.465 ;
            RECT 1.230 -1.200 3.920 -1.030 ;
            RECT 0.600 -3.650 1.165 -3.080 ;
            RECT 0.600 -3.650 0.770 -1.465 ;
            RECT 3.985 -3.650 4.550 -3.080 ;
            RECT 4.380 -3.650 4.550 -1.465 ;
            RECT 0.000 -3.795 5.150 -3.505 ;
            RECT 0.000 -0.290 5.150 0.000 ;
            RECT 0.000 -3.505 0.290 -0.290 ;
            RECT 4.860 -3.505 5.150 -0.290 ;
            RECT 1.230 2.700 1.400 7.110 ;
            RECT 1.860 2.700 2.030 7.110 ;
            RECT 2.490 2.700 2.660 7.110 ;
            RECT 3.120 2.700 3.290 7.110 ;
            RECT 3.750 2.700 3.920 7.110 ;
            RECT 0.600 2.700 0.770 7.110 ;
            RECT 4.380 2.700 4.550 7.110 ;
            RECT 1.230 2.250 3.920 2.420 ;
            RECT 0.600 7.390 1.165 7.895 ;
            RECT 0.600 2.700 0.770 7.895 ;
            RECT 3.985 7.390 4.550 7.895 ;
            RECT 4.380 2.700 4.550 7.895 ;
            RECT 0.000 7.750 5.150 8.040 ;
            RECT 0.000 1.220 5.150 1.510 ;
            RECT 0.000 1.510 0.290 7.750 ;
            RECT 4.860 1.510 5.150 7.750 ;
            RECT 7.010 -2.760 7.180 -1.410 ;
            RECT 7.640 -2.760 7.810 -1.410 ;
            RECT 8.270 -2.760 8.440 -1.410 ;
            RECT 6.380 -2.760 6.550 -1.410 ;
            RECT 8.900 -2.760 9.070 -1.410 ;
            RECT 7.010 -1.200 8.440 -1.030 ;
            RECT 6.380 -3.595 6.945 -2.950 ;
            RECT 6.380 -3.595 6.550 -1.410 ;
            RECT 8.505 -3.595 9.070 -2.950 ;
            RECT 8.900 -3.595 9.070 -1.410 ;
            RECT 5.780 -3.740 9.670 -3.450 ;
            RECT 5.780 -0.290 9.670 0.000 ;
            RECT 5.780 -3.450 6.070 -0.290 ;
            RECT 9.380 -3.450 9.670 -0.290 ;
            RECT 7.010 2.645 7.180 6.715 ;
            RECT 7.640 2.645 7.810 6.715 ;
            RECT 8.270 2.645 8.440 6.715 ;
            RECT 6.380 2.645 6.550 6.715 ;
            RECT 8.900 2.645 9.070 6.715 ;
            RECT 7.010 2.250 8.440 2.420 ;
            RECT 6.380 6.940 6.945 7.450 ;
            RECT 6.380 2.645 6.550 7.450 ;
            RECT 8.505 6.940 9.070 7.450 ;
            RECT 8.900 2.645 9.070 7.450 ;
            RECT 5.780 7.305 9.670 7.595 ;
            RECT 5.780 1.220 9.670 1.510 ;
            RECT 5.780 1.510 6.070 7.305 ;
            RECT 9.380 1.510 9.670 7.305 ;
        LAYER met1 ;
            RECT 1.785 -0.790 2.105 -0.470 ;
            RECT 1.785 1.690 2.105 2.010 ;
            RECT 7.565 -0.790 7.885 -0.470 ;
            RECT 7.565 1.690 7.885 2.010 ;
            RECT 1.140 -1.260 1.490 -0.970 ;
            RECT 2.400 -1.260 2.750 -0.970 ;
            RECT 3.660 -1.260 4.010 -0.970 ;
            RECT 1.830 -0.830 3.320 -0.430 ;
            RECT 1.830 -2.825 2.060 -0.430 ;
            RECT 3.090 -2.825 3.320 -0.430 ;
            RECT 1.140 2.190 1.490 2.480 ;
            RECT 2.400 2.190 2.750 2.480 ;
            RECT 3.660 2.190 4.010 2.480 ;
            RECT 1.830 1.650 3.320 2.050 ;
            RECT 1.830 1.650 2.060 7.030 ;
            RECT 3.090 1.650 3.320 7.030 ;
            RECT 6.920 -1.260 7.270 -0.970 ;
            RECT 8.180 -1.260 8.530 -0.970 ;
            RECT 7.610 -0.830 7.840 -0.430 ;
            RECT 7.610 -2.770 7.840 -0.430 ;
            RECT 6.920 2.190 7.270 2.480 ;
            RECT 8.180 2.190 8.530 2.480 ;
            RECT 7.610 1.650 7.840 2.050 ;
            RECT 7.610 1.650 7.840 6.625 ;
        LAYER met2 ;
            RECT 1.155 -1.290 1.475 1.040 ;
            RECT 1.785 -0.790 2.105 0.500 ;
            RECT 1.155 0.720 1.475 2.510 ;
            RECT 1.785 0.180 2.105 2.010 ;
            RECT 6.935 -1.290 7.255 0.500 ;
            RECT 7.565 -0.790 7.885 0.500 ;
            RECT 6.935 0.180 7.255 2.510 ;
            RECT 7.565 0.180 7.885 2.010 ;
        LAYER via ;
            RECT 1.240 -1.205 1.390 -1.055 ;
            RECT 1.870 -0.705 2.020 -0.555 ;
            RECT 1.240 2.275 1.390 2.425 ;
            RECT 1.870 1.775 2.020 1.925 ;
            RECT 7.020 -1.205 7.170 -1.055 ;
            RECT 7.650 -0.705 7.800 -0.555 ;
            RECT 7.020 2.275 7.170 2.425 ;
            RECT 7.650 1.775 7.800 1.925 ;
            RECT 1.870 0.265 2.020 0.415 ;
            RECT 7.020 0.265 7.170 0.415 ;
            RECT 7.650 0.265 7.800 0.415 ;
            RECT 1.240 0.805 1.390 0.955 ;
    END
END tia3_stage
END LIBRARY

