# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO photodiode_l3p2
    CLASS BLOCK  ;
    FOREIGN photodiode_l3p2 -1.045 -1.045 ;
    ORIGIN 1.045 1.045 ;
    SIZE 31.990 BY 5.290 ;
    PIN anode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.465 2.940 28.435 3.340 ;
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
                RECT -0.920 3.830 30.820 4.120 ;
                RECT -0.920 -0.630 -0.630 3.830 ;
                RECT 30.530 -0.630 30.820 3.830 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.365 2.890 2.215 3.220 ;
            RECT 4.655 2.890 5.505 3.220 ;
            RECT 7.945 2.890 8.795 3.220 ;
            RECT 11.235 2.890 12.085 3.220 ;
            RECT 14.525 2.890 15.375 3.220 ;
            RECT 17.815 2.890 18.665 3.220 ;
            RECT 21.105 2.890 21.955 3.220 ;
            RECT 24.395 2.890 25.245 3.220 ;
            RECT 27.685 2.890 28.535 3.220 ;
            RECT 0.060 0.040 0.230 0.370 ;
            RECT 0.060 2.830 0.230 3.160 ;
            RECT 3.350 0.040 3.520 0.370 ;
            RECT 3.350 2.830 3.520 3.160 ;
            RECT 6.640 0.040 6.810 0.370 ;
            RECT 6.640 2.830 6.810 3.160 ;
            RECT 9.930 0.040 10.100 0.370 ;
            RECT 9.930 2.830 10.100 3.160 ;
            RECT 13.220 0.040 13.390 0.370 ;
            RECT 13.220 2.830 13.390 3.160 ;
            RECT 16.510 0.040 16.680 0.370 ;
            RECT 16.510 2.830 16.680 3.160 ;
            RECT 19.800 0.040 19.970 0.370 ;
            RECT 19.800 2.830 19.970 3.160 ;
            RECT 23.090 0.040 23.260 0.370 ;
            RECT 23.090 2.830 23.260 3.160 ;
            RECT 26.380 0.040 26.550 0.370 ;
            RECT 26.380 2.830 26.550 3.160 ;
            RECT 29.670 0.040 29.840 0.370 ;
            RECT 29.670 2.830 29.840 3.160 ;
            RECT -0.920 -0.920 30.820 -0.630 ;
            RECT -0.920 3.830 30.820 4.120 ;
            RECT -0.920 -0.630 -0.630 3.830 ;
            RECT 30.530 -0.630 30.820 3.830 ;
    END
END photodiode_l3p2
END LIBRARY

