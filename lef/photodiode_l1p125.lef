# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO photodiode_l1p125
    CLASS BLOCK  ;
    FOREIGN photodiode_l1p125 -1.045 -1.045 ;
    ORIGIN 1.045 1.045 ;
    SIZE 31.990 BY 3.215 ;
    PIN anode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.465 0.865 28.435 1.265 ;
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
                RECT -0.920 1.755 30.820 2.045 ;
                RECT -0.920 -0.630 -0.630 1.755 ;
                RECT 30.530 -0.630 30.820 1.755 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.365 0.815 2.215 1.145 ;
            RECT 4.655 0.815 5.505 1.145 ;
            RECT 7.945 0.815 8.795 1.145 ;
            RECT 11.235 0.815 12.085 1.145 ;
            RECT 14.525 0.815 15.375 1.145 ;
            RECT 17.815 0.815 18.665 1.145 ;
            RECT 21.105 0.815 21.955 1.145 ;
            RECT 24.395 0.815 25.245 1.145 ;
            RECT 27.685 0.815 28.535 1.145 ;
            RECT 0.060 0.040 0.230 0.370 ;
            RECT 0.060 0.755 0.230 1.085 ;
            RECT 3.350 0.040 3.520 0.370 ;
            RECT 3.350 0.755 3.520 1.085 ;
            RECT 6.640 0.040 6.810 0.370 ;
            RECT 6.640 0.755 6.810 1.085 ;
            RECT 9.930 0.040 10.100 0.370 ;
            RECT 9.930 0.755 10.100 1.085 ;
            RECT 13.220 0.040 13.390 0.370 ;
            RECT 13.220 0.755 13.390 1.085 ;
            RECT 16.510 0.040 16.680 0.370 ;
            RECT 16.510 0.755 16.680 1.085 ;
            RECT 19.800 0.040 19.970 0.370 ;
            RECT 19.800 0.755 19.970 1.085 ;
            RECT 23.090 0.040 23.260 0.370 ;
            RECT 23.090 0.755 23.260 1.085 ;
            RECT 26.380 0.040 26.550 0.370 ;
            RECT 26.380 0.755 26.550 1.085 ;
            RECT 29.670 0.040 29.840 0.370 ;
            RECT 29.670 0.755 29.840 1.085 ;
            RECT -0.920 -0.920 30.820 -0.630 ;
            RECT -0.920 1.755 30.820 2.045 ;
            RECT -0.920 -0.630 -0.630 1.755 ;
            RECT 30.530 -0.630 30.820 1.755 ;
    END
END photodiode_l1p125
END LIBRARY

