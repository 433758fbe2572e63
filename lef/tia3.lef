# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia3
    CLASS BLOCK  ;
    FOREIGN tia3 -0.625 -14.385 ;
    ORIGIN 0.625 14.385 ;
    SIZE 31.405 BY 23.225 ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.155 0.680 1.475 1.080 ;
                RECT -0.485 0.680 1.155 1.080 ;
        END
    END in
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 22.385 0.140 28.485 0.540 ;
                RECT 28.485 0.140 30.755 0.540 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 1.200 -3.795 3.950 -3.365 ;
                RECT 6.980 -3.740 8.470 -3.310 ;
                RECT 5.150 -0.290 5.780 0.000 ;
                RECT 11.500 -3.795 14.250 -3.365 ;
                RECT 17.280 -3.740 18.770 -3.310 ;
                RECT 15.450 -0.290 16.080 0.000 ;
                RECT 21.800 -3.795 24.550 -3.365 ;
                RECT 27.580 -3.740 29.070 -3.310 ;
                RECT 25.750 -0.290 26.380 0.000 ;
                RECT 9.670 -0.290 10.300 0.000 ;
                RECT 19.970 -0.290 20.600 0.000 ;
                RECT 0.000 -4.595 30.270 -3.795 ;
                RECT 5.780 -3.795 9.670 -3.740 ;
                RECT 16.080 -3.795 19.970 -3.740 ;
                RECT 26.380 -3.795 30.270 -3.740 ;
                RECT 0.830 -10.000 1.060 -7.910 ;
                RECT 0.830 -7.490 1.060 -5.400 ;
                RECT 7.470 -10.000 7.700 -7.910 ;
                RECT 7.470 -7.490 7.700 -5.400 ;
                RECT 0.290 -10.000 1.060 -7.910 ;
                RECT 0.290 -7.490 1.060 -5.400 ;
                RECT 7.470 -10.000 8.240 -7.910 ;
                RECT 7.470 -7.490 8.240 -5.400 ;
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
                RECT 11.500 -3.365 14.250 -2.965 ;
                RECT 11.500 -3.365 11.730 -1.455 ;
                RECT 12.760 -3.365 12.990 -1.455 ;
                RECT 14.020 -3.365 14.250 -1.455 ;
                RECT 10.300 -3.795 15.450 -3.505 ;
                RECT 10.300 -0.290 15.450 0.000 ;
                RECT 10.300 -3.505 10.590 -0.290 ;
                RECT 15.160 -3.505 15.450 -0.290 ;
                RECT 17.280 -3.310 18.770 -2.910 ;
                RECT 17.280 -3.310 17.510 -1.400 ;
                RECT 18.540 -3.310 18.770 -1.400 ;
                RECT 16.080 -3.740 19.970 -3.450 ;
                RECT 16.080 -0.290 19.970 0.000 ;
                RECT 16.080 -3.450 16.370 -0.290 ;
                RECT 19.680 -3.450 19.970 -0.290 ;
                RECT 21.800 -3.365 24.550 -2.965 ;
                RECT 21.800 -3.365 22.030 -1.455 ;
                RECT 23.060 -3.365 23.290 -1.455 ;
                RECT 24.320 -3.365 24.550 -1.455 ;
                RECT 20.600 -3.795 25.750 -3.505 ;
                RECT 20.600 -0.290 25.750 0.000 ;
                RECT 20.600 -3.505 20.890 -0.290 ;
                RECT 25.460 -3.505 25.750 -0.290 ;
                RECT 27.580 -3.310 29.070 -2.910 ;
                RECT 27.580 -3.310 27.810 -1.400 ;
                RECT 28.840 -3.310 29.070 -1.400 ;
                RECT 26.380 -3.740 30.270 -3.450 ;
                RECT 26.380 -0.290 30.270 0.000 ;
                RECT 26.380 -3.450 26.670 -0.290 ;
                RECT 29.980 -3.450 30.270 -0.290 ;
                RECT 0.000 -10.805 8.530 -10.515 ;
                RECT 0.000 -4.885 8.530 -4.595 ;
                RECT 0.000 -10.515 0.290 -4.885 ;
                RECT 8.240 -10.515 8.530 -4.885 ;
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
                RECT 11.500 7.570 14.250 8.040 ;
                RECT 17.280 7.165 18.770 7.595 ;
                RECT 15.450 1.220 16.080 1.510 ;
                RECT 21.800 7.570 24.550 8.040 ;
                RECT 27.580 7.165 29.070 7.595 ;
                RECT 25.750 1.220 26.380 1.510 ;
                RECT 9.670 1.220 10.300 1.510 ;
                RECT 19.970 1.220 20.600 1.510 ;
                RECT 0.000 8.040 30.270 8.840 ;
                RECT 7.525 7.595 7.925 8.040 ;
                RECT 17.825 7.595 18.225 8.040 ;
                RECT 28.125 7.595 28.525 8.040 ;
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
                RECT 11.500 7.170 14.250 7.570 ;
                RECT 11.500 2.780 11.730 7.570 ;
                RECT 12.760 2.780 12.990 7.570 ;
                RECT 14.020 2.780 14.250 7.570 ;
                RECT 10.300 7.750 15.450 8.040 ;
                RECT 10.300 1.220 15.450 1.510 ;
                RECT 10.300 1.510 10.590 7.750 ;
                RECT 15.160 1.510 15.450 7.750 ;
                RECT 17.280 6.765 18.770 7.165 ;
                RECT 17.280 2.735 17.510 7.165 ;
                RECT 18.540 2.735 18.770 7.165 ;
                RECT 16.080 7.305 19.970 7.595 ;
                RECT 16.080 1.220 19.970 1.510 ;
                RECT 16.080 1.510 16.370 7.305 ;
                RECT 19.680 1.510 19.970 7.305 ;
                RECT 21.800 7.170 24.550 7.570 ;
                RECT 21.800 2.780 22.030 7.570 ;
                RECT 23.060 2.780 23.290 7.570 ;
                RECT 24.320 2.780 24.550 7.570 ;
                RECT 20.600 7.750 25.750 8.040 ;
                RECT 20.600 1.220 25.750 1.510 ;
                RECT 20.600 1.510 20.890 7.750 ;
                RECT 25.460 1.510 25.750 7.750 ;
                RECT 27.580 6.765 29.070 7.165 ;
                RECT 27.580 2.735 27.810 7.165 ;
                RECT 28.840 2.735 29.070 7.165 ;
                RECT 26.380 7.305 30.270 7.595 ;
                RECT 26.380 1.220 30.270 1.510 ;
                RECT 26.380 1.510 26.670 7.305 ;
                RECT 29.980 1.510 30.270 7.305 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.770 -10.035 1.120 -7.875 ;
            RECT 0.770 -7.525 1.120 -5.365 ;
            RECT 1.600 -10.035 1.950 -7.875 ;
            RECT 1.600 -7.525 1.950 -5.365 ;
            RECT 2.430 -10.035 2.780 -7.875 ;
            RECT 2.430 -7.525 2.780 -5.365 ;
            RECT 3.260 -10.035 3.610 -7.875 ;
            RECT 3.260 -7.525 3.610 -5.365 ;
            RECT 4.090 -10.035 4.440 -7.875 ;
            RECT 4.090 -7.525 4.440 -5.365 ;
            RECT 4.920 -10.035 5.270 -7.875 ;
            RECT 4.920 -7.525 5.270 -5.365 ;
            RECT 5.750 -10.035 6.100 -7.875 ;
            RECT 5.750 -7.525 6.100 -5.365 ;
            RECT 6.580 -10.035 6.930 -7.875 ;
            RECT 6.580 -7.525 6.930 -5.365 ;
            RECT 7.410 -10.035 7.760 -7.875 ;
            RECT 7.410 -7.525 7.760 -5.365 ;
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
            RECT 11.530 -2.815 11.700 -1.465 ;
            RECT 12.160 -2.815 12.330 -1.465 ;
            RECT 12.790 -2.815 12.960 -1.465 ;
            RECT 13.420 -2.815 13.590 -1.465 ;
            RECT 14.050 -2.815 14.220 -1.465 ;
            RECT 10.900 -2.815 11.070 -1.465 ;
            RECT 14.680 -2.815 14.850 -1.465 ;
            RECT 11.530 -1.200 14.220 -1.030 ;
            RECT 10.900 -3.650 11.465 -3.080 ;
            RECT 10.900 -3.650 11.070 -1.465 ;
            RECT 14.285 -3.650 14.850 -3.080 ;
            RECT 14.680 -3.650 14.850 -1.465 ;
            RECT 10.300 -3.795 15.450 -3.505 ;
            RECT 10.300 -0.290 15.450 0.000 ;
            RECT 10.300 -3.505 10.590 -0.290 ;
            RECT 15.160 -3.505 15.450 -0.290 ;
            RECT 11.530 2.700 11.700 7.110 ;
            RECT 12.160 2.700 12.330 7.110 ;
            RECT 12.790 2.700 12.960 7.110 ;
            RECT 13.420 2.700 13.590 7.110 ;
            RECT 14.050 2.700 14.220 7.110 ;
            RECT 10.900 2.700 11.070 7.110 ;
            RECT 14.680 2.700 14.850 7.110 ;
            RECT 11.530 2.250 14.220 2.420 ;
            RECT 10.900 7.390 11.465 7.895 ;
            RECT 10.900 2.700 11.070 7.895 ;
            RECT 14.285 7.390 14.850 7.895 ;
            RECT 14.680 2.700 14.850 7.895 ;
            RECT 10.300 7.750 15.450 8.040 ;
            RECT 10.300 1.220 15.450 1.510 ;
            RECT 10.300 1.510 10.590 7.750 ;
            RECT 15.160 1.510 15.450 7.750 ;
            RECT 17.310 -2.760 17.480 -1.410 ;
            RECT 17.940 -2.760 18.110 -1.410 ;
            RECT 18.570 -2.760 18.740 -1.410 ;
            RECT 16.680 -2.760 16.850 -1.410 ;
            RECT 19.200 -2.760 19.370 -1.410 ;
            RECT 17.310 -1.200 18.740 -1.030 ;
            RECT 16.680 -3.595 17.245 -2.950 ;
            RECT 16.680 -3.595 16.850 -1.410 ;
            RECT 18.805 -3.595 19.370 -2.950 ;
            RECT 19.200 -3.595 19.370 -1.410 ;
            RECT 16.080 -3.740 19.970 -3.450 ;
            RECT 16.080 -0.290 19.970 0.000 ;
            RECT 16.080 -3.450 16.370 -0.290 ;
            RECT 19.680 -3.450 19.970 -0.290 ;
            RECT 17.310 2.645 17.480 6.715 ;
            RECT 17.940 2.645 18.110 6.715 ;
            RECT 18.570 2.645 18.740 6.715 ;
            RECT 16.680 2.645 16.850 6.715 ;
            RECT 19.200 2.645 19.370 6.715 ;
            RECT 17.310 2.250 18.740 2.420 ;
            RECT 16.680 6.940 17.245 7.450 ;
            RECT 16.680 2.645 16.850 7.450 ;
            RECT 18.805 6.940 19.370 7.450 ;
            RECT 19.200 2.645 19.370 7.450 ;
            RECT 16.080 7.305 19.970 7.595 ;
            RECT 16.080 1.220 19.970 1.510 ;
            RECT 16.080 1.510 16.370 7.305 ;
            RECT 19.680 1.510 19.970 7.305 ;
            RECT 21.830 -2.815 22.000 -1.465 ;
            RECT 22.460 -2.815 22.630 -1.465 ;
            RECT 23.090 -2.815 23.260 -1.465 ;
            RECT 23.720 -2.815 23.890 -1.465 ;
            RECT 24.350 -2.815 24.520 -1.465 ;
            RECT 21.200 -2.815 21.370 -1.465 ;
            RECT 24.980 -2.815 25.150 -1.465 ;
            RECT 21.830 -1.200 24.520 -1.030 ;
            RECT 21.200 -3.650 21.765 -3.080 ;
            RECT 21.200 -3.650 21.370 -1.465 ;
            RECT 24.585 -3.650 25.150 -3.080 ;
            RECT 24.980 -3.650 25.150 -1.465 ;
            RECT 20.600 -3.795 25.750 -3.505 ;
            RECT 20.600 -0.290 25.750 0.000 ;
            RECT 20.600 -3.505 20.890 -0.290 ;
            RECT 25.460 -3.505 25.750 -0.290 ;
            RECT 21.830 2.700 22.000 7.110 ;
            RECT 22.460 2.700 22.630 7.110 ;
            RECT 23.090 2.700 23.260 7.110 ;
            RECT 23.720 2.700 23.890 7.110 ;
            RECT 24.350 2.700 24.520 7.110 ;
            RECT 21.200 2.700 21.370 7.110 ;
            RECT 24.980 2.700 25.150 7.110 ;
            RECT 21.830 2.250 24.520 2.420 ;
            RECT 21.200 7.390 21.765 7.895 ;
            RECT 21.200 2.700 21.370 7.895 ;
            RECT 24.585 7.390 25.150 7.895 ;
            RECT 24.980 2.700 25.150 7.895 ;
            RECT 20.600 7.750 25.750 8.040 ;
            RECT 20.600 1.220 25.750 1.510 ;
            RECT 20.600 1.510 20.890 7.750 ;
            RECT 25.460 1.510 25.750 7.750 ;
            RECT 27.610 -2.760 27.780 -1.410 ;
            RECT 28.240 -2.760 28.410 -1.410 ;
            RECT 28.870 -2.760 29.040 -1.410 ;
            RECT 26.980 -2.760 27.150 -1.410 ;
            RECT 29.500 -2.760 29.670 -1.410 ;
            RECT 27.610 -1.200 29.040 -1.030 ;
            RECT 26.980 -3.595 27.545 -2.950 ;
            RECT 26.980 -3.595 27.150 -1.410 ;
            RECT 29.105 -3.595 29.670 -2.950 ;
            RECT 29.500 -3.595 29.670 -1.410 ;
            RECT 26.380 -3.740 30.270 -3.450 ;
            RECT 26.380 -0.290 30.270 0.000 ;
            RECT 26.380 -3.450 26.670 -0.290 ;
            RECT 29.980 -3.450 30.270 -0.290 ;
            RECT 27.610 2.645 27.780 6.715 ;
            RECT 28.240 2.645 28.410 6.715 ;
            RECT 28.870 2.645 29.040 6.715 ;
            RECT 26.980 2.645 27.150 6.715 ;
            RECT 29.500 2.645 29.670 6.715 ;
            RECT 27.610 2.250 29.040 2.420 ;
            RECT 26.980 6.940 27.545 7.450 ;
            RECT 26.980 2.645 27.150 7.450 ;
            RECT 29.105 6.940 29.670 7.450 ;
            RECT 29.500 2.645 29.670 7.450 ;
            RECT 26.380 7.305 30.270 7.595 ;
            RECT 26.380 1.220 30.270 1.510 ;
            RECT 26.380 1.510 26.670 7.305 ;
            RECT 29.980 1.510 30.270 7.305 ;
            RECT 0.000 -10.805 8.530 -10.515 ;
            RECT 0.000 -4.885 8.530 -4.595 ;
            RECT 0.000 -10.515 0.290 -4.885 ;
            RECT 8.240 -10.515 8.530 -4.885 ;
        LAYER met1 ;
            RECT 1.785 -0.790 2.105 -0.470 ;
            RECT 1.785 1.690 2.105 2.010 ;
            RECT 7.565 -0.790 7.885 -0.470 ;
            RECT 7.565 1.690 7.885 2.010 ;
            RECT 1.785 0.140 7.885 0.540 ;
            RECT 12.085 -0.790 12.405 -0.470 ;
            RECT 12.085 1.690 12.405 2.010 ;
            RECT 17.865 -0.790 18.185 -0.470 ;
            RECT 17.865 1.690 18.185 2.010 ;
            RECT 12.085 0.140 18.185 0.540 ;
            RECT 11.455 0.680 11.775 1.080 ;
            RECT 22.385 -0.790 22.705 -0.470 ;
            RECT 22.385 1.690 22.705 2.010 ;
            RECT 28.165 -0.790 28.485 -0.470 ;
            RECT 28.165 1.690 28.485 2.010 ;
            RECT 21.755 0.680 22.075 1.080 ;
            RECT 7.885 0.140 10.185 0.540 ;
            RECT 9.785 0.140 10.185 1.080 ;
            RECT 9.785 0.680 11.455 1.080 ;
            RECT 18.185 0.140 20.485 0.540 ;
            RECT 20.085 0.140 20.485 1.080 ;
            RECT 20.085 0.680 21.755 1.080 ;
            RECT 1.660 -10.000 1.890 -7.910 ;
            RECT 1.660 -7.490 1.890 -5.400 ;
            RECT 2.490 -10.000 2.720 -7.910 ;
            RECT 2.490 -7.490 2.720 -5.400 ;
            RECT 3.320 -10.000 3.550 -7.910 ;
            RECT 3.320 -7.490 3.550 -5.400 ;
            RECT 4.150 -10.000 4.380 -7.910 ;
            RECT 4.150 -7.490 4.380 -5.400 ;
            RECT 4.980 -10.000 5.210 -7.910 ;
            RECT 4.980 -7.490 5.210 -5.400 ;
            RECT 5.810 -10.000 6.040 -7.910 ;
            RECT 5.810 -7.490 6.040 -5.400 ;
            RECT 6.640 -10.000 6.870 -7.910 ;
            RECT 6.640 -7.490 6.870 -5.400 ;
            RECT 1.660 -7.490 2.720 -5.400 ;
            RECT 2.490 -10.000 3.550 -7.910 ;
            RECT 3.320 -7.490 4.380 -5.400 ;
            RECT 4.150 -10.000 5.210 -7.910 ;
            RECT 4.980 -7.490 6.040 -5.400 ;
            RECT 5.810 -10.000 6.870 -7.910 ;
            RECT 1.615 -9.115 1.935 -8.795 ;
            RECT 6.595 -6.605 6.915 -6.285 ;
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
            RECT 11.440 -1.260 11.790 -0.970 ;
            RECT 12.700 -1.260 13.050 -0.970 ;
            RECT 13.960 -1.260 14.310 -0.970 ;
            RECT 12.130 -0.830 13.620 -0.430 ;
            RECT 12.130 -2.825 12.360 -0.430 ;
            RECT 13.390 -2.825 13.620 -0.430 ;
            RECT 11.440 2.190 11.790 2.480 ;
            RECT 12.700 2.190 13.050 2.480 ;
            RECT 13.960 2.190 14.310 2.480 ;
            RECT 12.130 1.650 13.620 2.050 ;
            RECT 12.130 1.650 12.360 7.030 ;
            RECT 13.390 1.650 13.620 7.030 ;
            RECT 17.220 -1.260 17.570 -0.970 ;
            RECT 18.480 -1.260 18.830 -0.970 ;
            RECT 17.910 -0.830 18.140 -0.430 ;
            RECT 17.910 -2.770 18.140 -0.430 ;
            RECT 17.220 2.190 17.570 2.480 ;
            RECT 18.480 2.190 18.830 2.480 ;
            RECT 17.910 1.650 18.140 2.050 ;
            RECT 17.910 1.650 18.140 6.625 ;
            RECT 21.740 -1.260 22.090 -0.970 ;
            RECT 23.000 -1.260 23.350 -0.970 ;
            RECT 24.260 -1.260 24.610 -0.970 ;
            RECT 22.430 -0.830 23.920 -0.430 ;
            RECT 22.430 -2.825 22.660 -0.430 ;
            RECT 23.690 -2.825 23.920 -0.430 ;
            RECT 21.740 2.190 22.090 2.480 ;
            RECT 23.000 2.190 23.350 2.480 ;
            RECT 24.260 2.190 24.610 2.480 ;
            RECT 22.430 1.650 23.920 2.050 ;
            RECT 22.430 1.650 22.660 7.030 ;
            RECT 23.690 1.650 23.920 7.030 ;
            RECT 27.520 -1.260 27.870 -0.970 ;
            RECT 28.780 -1.260 29.130 -0.970 ;
            RECT 28.210 -0.830 28.440 -0.430 ;
            RECT 28.210 -2.770 28.440 -0.430 ;
            RECT 27.520 2.190 27.870 2.480 ;
            RECT 28.780 2.190 29.130 2.480 ;
            RECT 28.210 1.650 28.440 2.050 ;
            RECT 28.210 1.650 28.440 6.625 ;
        LAYER met2 ;
            RECT 1.155 -1.290 1.475 1.040 ;
            RECT 1.785 -0.790 2.105 0.500 ;
            RECT 1.155 0.720 1.475 2.510 ;
            RECT 1.785 0.180 2.105 2.010 ;
            RECT 6.935 -1.290 7.255 0.500 ;
            RECT 7.565 -0.790 7.885 0.500 ;
            RECT 6.935 0.180 7.255 2.510 ;
            RECT 7.565 0.180 7.885 2.010 ;
            RECT 11.455 -1.290 11.775 1.040 ;
            RECT 12.085 -0.790 12.405 0.500 ;
            RECT 11.455 0.720 11.775 2.510 ;
            RECT 12.085 0.180 12.405 2.010 ;
            RECT 17.235 -1.290 17.555 0.500 ;
            RECT 17.865 -0.790 18.185 0.500 ;
            RECT 17.235 0.180 17.555 2.510 ;
            RECT 17.865 0.180 18.185 2.010 ;
            RECT 21.755 -1.290 22.075 1.040 ;
            RECT 22.385 -0.790 22.705 0.500 ;
            RECT 21.755 0.720 22.075 2.510 ;
            RECT 22.385 0.180 22.705 2.010 ;
            RECT 27.535 -1.290 27.855 0.500 ;
            RECT 28.165 -0.790 28.485 0.500 ;
            RECT 27.535 0.180 27.855 2.510 ;
            RECT 28.165 0.180 28.485 2.010 ;
            RECT -0.510 -12.930 -0.140 1.065 ;
            RECT -0.485 -9.115 1.935 -8.795 ;
            RECT 30.410 -6.630 30.780 0.525 ;
            RECT 6.595 -6.605 30.755 -6.285 ;
            RECT 6.570 -12.930 6.940 -6.260 ;
            RECT 4.570 -12.930 6.940 -12.560 ;
        LAYER met3 ;
            RECT 1.175 -14.385 4.455 -11.105 ;
            RECT 4.455 -13.045 5.055 -12.445 ;
            RECT -0.625 -13.045 -0.025 -12.445 ;
        LAYER met4 ;
            RECT 1.450 -14.110 4.180 -11.380 ;
            RECT -0.515 -12.935 1.830 -12.555 ;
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
            RECT 11.540 -1.205 11.690 -1.055 ;
            RECT 12.170 -0.705 12.320 -0.555 ;
            RECT 11.540 2.275 11.690 2.425 ;
            RECT 12.170 1.775 12.320 1.925 ;
            RECT 17.320 -1.205 17.470 -1.055 ;
            RECT 17.950 -0.705 18.100 -0.555 ;
            RECT 17.320 2.275 17.470 2.425 ;
            RECT 17.950 1.775 18.100 1.925 ;
            RECT 12.170 0.265 12.320 0.415 ;
            RECT 17.320 0.265 17.470 0.415 ;
            RECT 17.950 0.265 18.100 0.415 ;
            RECT 11.540 0.805 11.690 0.955 ;
            RECT 21.840 -1.205 21.990 -1.055 ;
            RECT 22.470 -0.705 22.620 -0.555 ;
            RECT 21.840 2.275 21.990 2.425 ;
            RECT 22.470 1.775 22.620 1.925 ;
            RECT 27.620 -1.205 27.770 -1.055 ;
            RECT 28.250 -0.705 28.400 -0.555 ;
            RECT 27.620 2.275 27.770 2.425 ;
            RECT 28.250 1.775 28.400 1.925 ;
            RECT 22.470 0.265 22.620 0.415 ;
            RECT 27.620 0.265 27.770 0.415 ;
            RECT 28.250 0.265 28.400 0.415 ;
            RECT 21.840 0.805 21.990 0.955 ;
            RECT -0.400 0.805 -0.250 0.955 ;
            RECT 1.700 -9.030 1.850 -8.880 ;
            RECT 30.520 0.265 30.670 0.415 ;
            RECT 6.680 -6.520 6.830 -6.370 ;
        LAYER via2 ;
            RECT -0.425 -12.845 -0.225 -12.645 ;
            RECT 4.655 -12.845 4.855 -12.645 ;
        LAYER via3 ;
            RECT 1.515 -14.045 1.715 -13.845 ;
            RECT 1.515 -13.645 1.715 -13.445 ;
            RECT 1.515 -13.245 1.715 -13.045 ;
            RECT 1.515 -12.845 1.715 -12.645 ;
            RECT 1.515 -12.445 1.715 -12.245 ;
            RECT 1.515 -12.045 1.715 -11.845 ;
            RECT 1.515 -11.645 1.715 -11.445 ;
            RECT 1.915 -14.045 2.115 -13.845 ;
            RECT 1.915 -13.645 2.115 -13.445 ;
            RECT 1.915 -13.245 2.115 -13.045 ;
            RECT 1.915 -12.845 2.115 -12.645 ;
            RECT 1.915 -12.445 2.115 -12.245 ;
            RECT 1.915 -12.045 2.115 -11.845 ;
            RECT 1.915 -11.645 2.115 -11.445 ;
            RECT 2.315 -14.045 2.515 -13.845 ;
            RECT 2.315 -13.645 2.515 -13.445 ;
            RECT 2.315 -13.245 2.515 -13.045 ;
            RECT 2.315 -12.845 2.515 -12.645 ;
            RECT 2.315 -12.445 2.515 -12.245 ;
            RECT 2.315 -12.045 2.515 -11.845 ;
            RECT 2.315 -11.645 2.515 -11.445 ;
            RECT 2.715 -14.045 2.915 -13.845 ;
            RECT 2.715 -13.645 2.915 -13.445 ;
            RECT 2.715 -13.245 2.915 -13.045 ;
            RECT 2.715 -12.845 2.915 -12.645 ;
            RECT 2.715 -12.445 2.915 -12.245 ;
            RECT 2.715 -12.045 2.915 -11.845 ;
            RECT 2.715 -11.645 2.915 -11.445 ;
            RECT 3.115 -14.045 3.315 -13.845 ;
            RECT 3.115 -13.645 3.315 -13.445 ;
            RECT 3.115 -13.245 3.315 -13.045 ;
            RECT 3.115 -12.845 3.315 -12.645 ;
            RECT 3.115 -12.445 3.315 -12.245 ;
            RECT 3.115 -12.045 3.315 -11.845 ;
            RECT 3.115 -11.645 3.315 -11.445 ;
            RECT 3.515 -14.045 3.715 -13.845 ;
            RECT 3.515 -13.645 3.715 -13.445 ;
            RECT 3.515 -13.245 3.715 -13.045 ;
            RECT 3.515 -12.845 3.715 -12.645 ;
            RECT 3.515 -12.445 3.715 -12.245 ;
            RECT 3.515 -12.045 3.715 -11.845 ;
            RECT 3.515 -11.645 3.715 -11.445 ;
            RECT 3.915 -14.045 4.115 -13.845 ;
            RECT 3.915 -13.645 4.115 -13.445 ;
            RECT 3.915 -13.245 4.115 -13.045 ;
            RECT 3.915 -12.845 4.115 -12.645 ;
            RECT 3.915 -12.445 4.115 -12.245 ;
            RECT 3.915 -12.045 4.115 -11.845 ;
            RECT 3.915 -11.645 4.115 -11.445 ;
            RECT -0.425 -12.845 -0.225 -12.645 ;
    END
END tia3
END LIBRARY

