# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO photodiode_narrow
    CLASS BLOCK  ;
    FOREIGN photodiode_narrow -1.045 -1.045 ;
    ORIGIN 1.045 1.045 ;
    SIZE 19.660 BY 12.090 ;
    PIN anode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.540 9.740 17.030 10.140 ;
        END
    END anode
    PIN cathode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.080 17.570 0.320 ;
        END
    END cathode
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.920 -0.920 18.490 -0.630 ;
                RECT -0.920 10.630 18.490 10.920 ;
                RECT -0.920 -0.630 -0.630 10.630 ;
                RECT 18.200 -0.630 18.490 10.630 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.600 9.690 0.770 10.020 ;
            RECT 1.680 9.690 1.850 10.020 ;
            RECT 2.760 9.690 2.930 10.020 ;
            RECT 3.840 9.690 4.010 10.020 ;
            RECT 4.920 9.690 5.090 10.020 ;
            RECT 6.000 9.690 6.170 10.020 ;
            RECT 7.080 9.690 7.250 10.020 ;
            RECT 8.160 9.690 8.330 10.020 ;
            RECT 9.240 9.690 9.410 10.020 ;
            RECT 10.320 9.690 10.490 10.020 ;
            RECT 11.400 9.690 11.570 10.020 ;
            RECT 12.480 9.690 12.650 10.020 ;
            RECT 13.560 9.690 13.730 10.020 ;
            RECT 14.640 9.690 14.810 10.020 ;
            RECT 15.720 9.690 15.890 10.020 ;
            RECT 16.800 9.690 16.970 10.020 ;
            RECT 0.060 0.040 0.230 0.370 ;
            RECT 0.060 9.630 0.230 9.960 ;
            RECT 1.140 0.040 1.310 0.370 ;
            RECT 1.140 9.630 1.310 9.960 ;
            RECT 2.220 0.040 2.390 0.370 ;
            RECT 2.220 9.630 2.390 9.960 ;
            RECT 3.300 0.040 3.470 0.370 ;
            RECT 3.300 9.630 3.470 9.960 ;
            RECT 4.380 0.040 4.550 0.370 ;
            RECT 4.380 9.630 4.550 9.960 ;
            RECT 5.460 0.040 5.630 0.370 ;
            RECT 5.460 9.630 5.630 9.960 ;
            RECT 6.540 0.040 6.710 0.370 ;
            RECT 6.540 9.630 6.710 9.960 ;
            RECT 7.620 0.040 7.790 0.370 ;
            RECT 7.620 9.630 7.790 9.960 ;
            RECT 8.700 0.040 8.870 0.370 ;
            RECT 8.700 9.630 8.870 9.960 ;
            RECT 9.780 0.040 9.950 0.370 ;
            RECT 9.780 9.630 9.950 9.960 ;
            RECT 10.860 0.040 11.030 0.370 ;
            RECT 10.860 9.630 11.030 9.960 ;
            RECT 11.940 0.040 12.110 0.370 ;
            RECT 11.940 9.630 12.110 9.960 ;
            RECT 13.020 0.040 13.190 0.370 ;
            RECT 13.020 9.630 13.190 9.960 ;
            RECT 14.100 0.040 14.270 0.370 ;
            RECT 14.100 9.630 14.270 9.960 ;
            RECT 15.180 0.040 15.350 0.370 ;
            RECT 15.180 9.630 15.350 9.960 ;
            RECT 16.260 0.040 16.430 0.370 ;
            RECT 16.260 9.630 16.430 9.960 ;
            RECT 17.340 0.040 17.510 0.370 ;
            RECT 17.340 9.630 17.510 9.960 ;
            RECT -0.920 -0.920 18.490 -0.630 ;
            RECT -0.920 10.630 18.490 10.920 ;
            RECT -0.920 -0.630 -0.630 10.630 ;
            RECT 18.200 -0.630 18.490 10.630 ;
    END
END photodiode_narrow
END LIBRARY

