# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO rf_string_seg32
    CLASS BLOCK  ;
    FOREIGN rf_string_seg32 -0.895 -0.895 ;
    ORIGIN 0.895 0.895 ;
    SIZE 29.530 BY 6.460 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.890 0.035 1.120 2.125 ;
        END
    END a
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 26.620 0.035 26.850 2.125 ;
        END
    END b
    PIN sub
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.060 0.035 0.290 2.125 ;
                RECT 0.060 2.545 0.290 4.635 ;
                RECT 27.450 0.035 27.680 2.125 ;
                RECT 27.450 2.545 27.680 4.635 ;
                RECT -0.480 0.035 0.290 2.125 ;
                RECT -0.480 2.545 0.290 4.635 ;
                RECT 27.450 0.035 28.220 2.125 ;
                RECT 27.450 2.545 28.220 4.635 ;
                RECT -0.770 -0.770 28.510 -0.480 ;
                RECT -0.770 5.150 28.510 5.440 ;
                RECT -0.770 -0.480 -0.480 5.150 ;
                RECT 28.220 -0.480 28.510 5.150 ;
        END
    END sub
    OBS
        LAYER li1 ;
            RECT 0.000 0.000 0.350 2.160 ;
            RECT 0.000 2.510 0.350 4.670 ;
            RECT 0.830 0.000 1.180 2.160 ;
            RECT 0.830 2.510 1.180 4.670 ;
            RECT 1.660 0.000 2.010 2.160 ;
            RECT 1.660 2.510 2.010 4.670 ;
            RECT 2.490 0.000 2.840 2.160 ;
            RECT 2.490 2.510 2.840 4.670 ;
            RECT 3.320 0.000 3.670 2.160 ;
            RECT 3.320 2.510 3.670 4.670 ;
            RECT 4.150 0.000 4.500 2.160 ;
            RECT 4.150 2.510 4.500 4.670 ;
            RECT 4.980 0.000 5.330 2.160 ;
            RECT 4.980 2.510 5.330 4.670 ;
            RECT 5.810 0.000 6.160 2.160 ;
            RECT 5.810 2.510 6.160 4.670 ;
            RECT 6.640 0.000 6.990 2.160 ;
            RECT 6.640 2.510 6.990 4.670 ;
            RECT 7.470 0.000 7.820 2.160 ;
            RECT 7.470 2.510 7.820 4.670 ;
            RECT 8.300 0.000 8.650 2.160 ;
            RECT 8.300 2.510 8.650 4.670 ;
            RECT 9.130 0.000 9.480 2.160 ;
            RECT 9.130 2.510 9.480 4.670 ;
            RECT 9.960 0.000 10.310 2.160 ;
            RECT 9.960 2.510 10.310 4.670 ;
            RECT 10.790 0.000 11.140 2.160 ;
            RECT 10.790 2.510 11.140 4.670 ;
            RECT 11.620 0.000 11.970 2.160 ;
            RECT 11.620 2.510 11.970 4.670 ;
            RECT 12.450 0.000 12.800 2.160 ;
            RECT 12.450 2.510 12.800 4.670 ;
            RECT 13.280 0.000 13.630 2.160 ;
            RECT 13.280 2.510 13.630 4.670 ;
            RECT 14.110 0.000 14.460 2.160 ;
            RECT 14.110 2.510 14.460 4.670 ;
            RECT 14.940 0.000 15.290 2.160 ;
            RECT 14.940 2.510 15.290 4.670 ;
            RECT 15.770 0.000 16.120 2.160 ;
            RECT 15.770 2.510 16.120 4.670 ;
            RECT 16.600 0.000 16.950 2.160 ;
            RECT 16.600 2.510 16.950 4.670 ;
            RECT 17.430 0.000 17.780 2.160 ;
            RECT 17.430 2.510 17.780 4.670 ;
            RECT 18.260 0.000 18.610 2.160 ;
            RECT 18.260 2.510 18.610 4.670 ;
            RECT 19.090 0.000 19.440 2.160 ;
            RECT 19.090 2.510 19.440 4.670 ;
            RECT 19.920 0.000 20.270 2.160 ;
            RECT 19.920 2.510 20.270 4.670 ;
            RECT 20.750 0.000 21.100 2.160 ;
            RECT 20.750 2.510 21.100 4.670 ;
            RECT 21.580 0.000 21.930 2.160 ;
            RECT 21.580 2.510 21.930 4.670 ;
            RECT 22.410 0.000 22.760 2.160 ;
            RECT 22.410 2.510 22.760 4.670 ;
            RECT 23.240 0.000 23.590 2.160 ;
            RECT 23.240 2.510 23.590 4.670 ;
            RECT 24.070 0.000 24.420 2.160 ;
            RECT 24.070 2.510 24.420 4.670 ;
            RECT 24.900 0.000 25.250 2.160 ;
            RECT 24.900 2.510 25.250 4.670 ;
            RECT 25.730 0.000 26.080 2.160 ;
            RECT 25.730 2.510 26.080 4.670 ;
            RECT 26.560 0.000 26.910 2.160 ;
            RECT 26.560 2.510 26.910 4.670 ;
            RECT 27.390 0.000 27.740 2.160 ;
            RECT 27.390 2.510 27.740 4.670 ;
            RECT -0.770 -0.770 28.510 -0.480 ;
            RECT -0.770 5.150 28.510 5.440 ;
            RECT -0.770 -0.480 -0.480 5.150 ;
            RECT 28.220 -0.480 28.510 5.150 ;
        LAYER met1 ;
            RECT 0.890 2.545 1.120 4.635 ;
            RECT 1.720 0.035 1.950 2.125 ;
            RECT 1.720 2.545 1.950 4.635 ;
            RECT 2.550 0.035 2.780 2.125 ;
            RECT 2.550 2.545 2.780 4.635 ;
            RECT 3.380 0.035 3.610 2.125 ;
            RECT 3.380 2.545 3.610 4.635 ;
            RECT 4.210 0.035 4.440 2.125 ;
            RECT 4.210 2.545 4.440 4.635 ;
            RECT 5.040 0.035 5.270 2.125 ;
            RECT 5.040 2.545 5.270 4.635 ;
            RECT 5.870 0.035 6.100 2.125 ;
            RECT 5.870 2.545 6.100 4.635 ;
            RECT 6.700 0.035 6.930 2.125 ;
            RECT 6.700 2.545 6.930 4.635 ;
            RECT 7.530 0.035 7.760 2.125 ;
            RECT 7.530 2.545 7.760 4.635 ;
            RECT 8.360 0.035 8.590 2.125 ;
            RECT 8.360 2.545 8.590 4.635 ;
            RECT 9.190 0.035 9.420 2.125 ;
            RECT 9.190 2.545 9.420 4.635 ;
            RECT 10.020 0.035 10.250 2.125 ;
            RECT 10.020 2.545 10.250 4.635 ;
            RECT 10.850 0.035 11.080 2.125 ;
            RECT 10.850 2.545 11.080 4.635 ;
            RECT 11.680 0.035 11.910 2.125 ;
            RECT 11.680 2.545 11.910 4.635 ;
            RECT 12.510 0.035 12.740 2.125 ;
            RECT 12.510 2.545 12.740 4.635 ;
            RECT 13.340 0.035 13.570 2.125 ;
            RECT 13.340 2.545 13.570 4.635 ;
            RECT 14.170 0.035 14.400 2.125 ;
            RECT 14.170 2.545 14.400 4.635 ;
            RECT 15.000 0.035 15.230 2.125 ;
            RECT 15.000 2.545 15.230 4.635 ;
            RECT 15.830 0.035 16.060 2.125 ;
            RECT 15.830 2.545 16.060 4.635 ;
            RECT 16.660 0.035 16.890 2.125 ;
            RECT 16.660 2.545 16.890 4.635 ;
            RECT 17.490 0.035 17.720 2.125 ;
            RECT 17.490 2.545 17.720 4.635 ;
            RECT 18.320 0.035 18.550 2.125 ;
            RECT 18.320 2.545 18.550 4.635 ;
            RECT 19.150 0.035 19.380 2.125 ;
            RECT 19.150 2.545 19.380 4.635 ;
            RECT 19.980 0.035 20.210 2.125 ;
            RECT 19.980 2.545 20.210 4.635 ;
            RECT 20.810 0.035 21.040 2.125 ;
            RECT 20.810 2.545 21.040 4.635 ;
            RECT 21.640 0.035 21.870 2.125 ;
            RECT 21.640 2.545 21.870 4.635 ;
            RECT 22.470 0.035 22.700 2.125 ;
            RECT 22.470 2.545 22.700 4.635 ;
            RECT 23.300 0.035 23.530 2.125 ;
            RECT 23.300 2.545 23.530 4.635 ;
            RECT 24.130 0.035 24.360 2.125 ;
            RECT 24.130 2.545 24.360 4.635 ;
            RECT 24.960 0.035 25.190 2.125 ;
            RECT 24.960 2.545 25.190 4.635 ;
            RECT 25.790 0.035 26.020 2.125 ;
            RECT 25.790 2.545 26.020 4.635 ;
            RECT 26.620 2.545 26.850 4.635 ;
            RECT 0.890 2.545 1.950 4.635 ;
            RECT 1.720 0.035 2.780 2.125 ;
            RECT 2.550 2.545 3.610 4.635 ;
            RECT 3.380 0.035 4.440 2.125 ;
            RECT 4.210 2.545 5.270 4.635 ;
            RECT 5.040 0.035 6.100 2.125 ;
            RECT 5.870 2.545 6.930 4.635 ;
            RECT 6.700 0.035 7.760 2.125 ;
            RECT 7.530 2.545 8.590 4.635 ;
            RECT 8.360 0.035 9.420 2.125 ;
            RECT 9.190 2.545 10.250 4.635 ;
            RECT 10.020 0.035 11.080 2.125 ;
            RECT 10.850 2.545 11.910 4.635 ;
            RECT 11.680 0.035 12.740 2.125 ;
            RECT 12.510 2.545 13.570 4.635 ;
            RECT 13.340 0.035 14.400 2.125 ;
            RECT 14.170 2.545 15.230 4.635 ;
            RECT 15.000 0.035 16.060 2.125 ;
            RECT 15.830 2.545 16.890 4.635 ;
            RECT 16.660 0.035 17.720 2.125 ;
            RECT 17.490 2.545 18.550 4.635 ;
            RECT 18.320 0.035 19.380 2.125 ;
            RECT 19.150 2.545 20.210 4.635 ;
            RECT 19.980 0.035 21.040 2.125 ;
            RECT 20.810 2.545 21.870 4.635 ;
            RECT 21.640 0.035 22.700 2.125 ;
            RECT 22.470 2.545 23.530 4.635 ;
            RECT 23.300 0.035 24.360 2.125 ;
            RECT 24.130 2.545 25.190 4.635 ;
            RECT 24.960 0.035 26.020 2.125 ;
            RECT 25.790 2.545 26.850 4.635 ;
    END
END rf_string_seg32
END LIBRARY

