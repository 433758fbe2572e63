# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO photodiode_l5p4
    CLASS BLOCK  ;
    FOREIGN photodiode_l5p4 -1.045 -1.045 ;
    ORIGIN 1.045 1.045 ;
    SIZE 31.990 BY 7.490 ;
    PIN anode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.465 5.140 28.435 5.540 ;
        END
    END anode
    PIN cathode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.080 29.900 0.320 ;
        END
    END cathode
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.920 -0.920 30.820 -0.630 ;
                RECT -0.920 6.030 30.820 6.320 ;
                RECT -0.920 -0.630 -0.630 6.030 ;
                RECT 30.530 -0.630 30.820 6.030 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.365 5.090 2.215 5.420 ;
            RECT 4.655 5.090 5.505 5.420 ;
            RECT 7.945 5.090 8.795 5.420 ;
            RECT 11.235 5.090 12.085 5.420 ;
            RECT 14.525 5.090 15.375 5.420 ;
            RECT 17.815 5.090 18.665 5.420 ;
            RECT 21.105 5.090 21.955 5.420 ;
            RECT 24.395 5.090 25.245 5.420 ;
            RECT 27.685 5.090 28.535 5.420 ;
            RECT 0.060 0.040 0.230 0.370 ;
            RECT 0.060 5.030 0.230 5.360 ;
            RECT 3.350 0.040 3.520 0.370 ;
            RECT 3.350 5.030 3.520 5.360 ;
            RECT 6.640 0.040 6.810 0.370 ;
            RECT 6.640 5.030 6.810 5.360 ;
            RECT 9.930 0.040 10.100 0.370 ;
            RECT 9.930 5.030 10.100 5.360 ;
            RECT 13.220 0.040 13.390 0.370 ;
            RECT 13.220 5.030 13.390 5.360 ;
            RECT 16.510 0.040 16.680 0.370 ;
            RECT 16.510 5.030 16.680 5.360 ;
            RECT 19.800 0.040 19.970 0.370 ;
            RECT 19.800 5.030 19.970 5.360 ;
            RECT 23.090 0.040 23.260 0.370 ;
            RECT 23.090 5.030 23.260 5.360 ;
            RECT 26.380 0.040 26.550 0.370 ;
            RECT 26.380 5.030 26.550 5.360 ;
            RECT 29.670 0.040 29.840 0.370 ;
            RECT 29.670 5.030 29.840 5.360 ;
            RECT -0.920 -0.920 30.820 -0.630 ;
            RECT -0.920 6.030 30.820 6.320 ;
            RECT -0.920 -0.630 -0.630 6.030 ;
            RECT 30.530 -0.630 30.820 6.030 ;
    END
END photodiode_l5p4
END LIBRARY

