# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO photodiode_l12
    CLASS BLOCK  ;
    FOREIGN photodiode_l12 -1.045 -1.045 ;
    ORIGIN 1.045 1.045 ;
    SIZE 31.990 BY 14.090 ;
    PIN anode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.465 11.740 28.435 12.140 ;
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
                RECT -0.920 12.630 30.820 12.920 ;
                RECT -0.920 -0.630 -0.630 12.630 ;
                RECT 30.530 -0.630 30.820 12.630 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.365 11.690 2.215 12.020 ;
            RECT 4.655 11.690 5.505 12.020 ;
            RECT 7.945 11.690 8.795 12.020 ;
            RECT 11.235 11.690 12.085 12.020 ;
            RECT 14.525 11.690 15.375 12.020 ;
            RECT 17.815 11.690 18.665 12.020 ;
            RECT 21.105 11.690 21.955 12.020 ;
            RECT 24.395 11.690 25.245 12.020 ;
            RECT 27.685 11.690 28.535 12.020 ;
            RECT 0.060 0.040 0.230 0.370 ;
            RECT 0.060 11.630 0.230 11.960 ;
            RECT 3.350 0.040 3.520 0.370 ;
            RECT 3.350 11.630 3.520 11.960 ;
            RECT 6.640 0.040 6.810 0.370 ;
            RECT 6.640 11.630 6.810 11.960 ;
            RECT 9.930 0.040 10.100 0.370 ;
            RECT 9.930 11.630 10.100 11.960 ;
            RECT 13.220 0.040 13.390 0.370 ;
            RECT 13.220 11.630 13.390 11.960 ;
            RECT 16.510 0.040 16.680 0.370 ;
            RECT 16.510 11.630 16.680 11.960 ;
            RECT 19.800 0.040 19.970 0.370 ;
            RECT 19.800 11.630 19.970 11.960 ;
            RECT 23.090 0.040 23.260 0.370 ;
            RECT 23.090 11.630 23.260 11.960 ;
            RECT 26.380 0.040 26.550 0.370 ;
            RECT 26.380 11.630 26.550 11.960 ;
            RECT 29.670 0.040 29.840 0.370 ;
            RECT 29.670 11.630 29.840 11.960 ;
            RECT -0.920 -0.920 30.820 -0.630 ;
            RECT -0.920 12.630 30.820 12.920 ;
            RECT -0.920 -0.630 -0.630 12.630 ;
            RECT 30.530 -0.630 30.820 12.630 ;
    END
END photodiode_l12
END LIBRARY

