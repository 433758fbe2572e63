# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO photodiode_l60
    CLASS BLOCK  ;
    FOREIGN photodiode_l60 -1.045 -1.045 ;
    ORIGIN 1.045 1.045 ;
    SIZE 31.990 BY 62.090 ;
    PIN anode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.465 59.740 28.435 60.140 ;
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
                RECT -0.920 60.630 30.820 60.920 ;
                RECT -0.920 -0.630 -0.630 60.630 ;
                RECT 30.530 -0.630 30.820 60.630 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.365 59.690 2.215 60.020 ;
            RECT 4.655 59.690 5.505 60.020 ;
            RECT 7.945 59.690 8.795 60.020 ;
            RECT 11.235 59.690 12.085 60.020 ;
            RECT 14.525 59.690 15.375 60.020 ;
            RECT 17.815 59.690 18.665 60.020 ;
            RECT 21.105 59.690 21.955 60.020 ;
            RECT 24.395 59.690 25.245 60.020 ;
            RECT 27.685 59.690 28.535 60.020 ;
            RECT 0.060 0.040 0.230 0.370 ;
            RECT 0.060 59.630 0.230 59.960 ;
            RECT 3.350 0.040 3.520 0.370 ;
            RECT 3.350 59.630 3.520 59.960 ;
            RECT 6.640 0.040 6.810 0.370 ;
            RECT 6.640 59.630 6.810 59.960 ;
            RECT 9.930 0.040 10.100 0.370 ;
            RECT 9.930 59.630 10.100 59.960 ;
            RECT 13.220 0.040 13.390 0.370 ;
            RECT 13.220 59.630 13.390 59.960 ;
            RECT 16.510 0.040 16.680 0.370 ;
            RECT 16.510 59.630 16.680 59.960 ;
            RECT 19.800 0.040 19.970 0.370 ;
            RECT 19.800 59.630 19.970 59.960 ;
            RECT 23.090 0.040 23.260 0.370 ;
            RECT 23.090 59.630 23.260 59.960 ;
            RECT 26.380 0.040 26.550 0.370 ;
            RECT 26.380 59.630 26.550 59.960 ;
            RECT 29.670 0.040 29.840 0.370 ;
            RECT 29.670 59.630 29.840 59.960 ;
            RECT -0.920 -0.920 30.820 -0.630 ;
            RECT -0.920 60.630 30.820 60.920 ;
            RECT -0.920 -0.630 -0.630 60.630 ;
            RECT 30.530 -0.630 30.820 60.630 ;
    END
END photodiode_l60
END LIBRARY

