# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO photodiode
    CLASS BLOCK  ;
    FOREIGN photodiode -1.045 -1.045 ;
    ORIGIN 1.045 1.045 ;
    SIZE 31.990 BY 30.590 ;
    PIN anode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.465 28.240 28.435 28.640 ;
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
                RECT -0.920 29.130 30.820 29.420 ;
                RECT -0.920 -0.630 -0.630 29.130 ;
                RECT 30.530 -0.630 30.820 29.130 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.365 28.190 2.215 28.520 ;
            RECT 4.655 28.190 5.505 28.520 ;
            RECT 7.945 28.190 8.795 28.520 ;
            RECT 11.235 28.190 12.085 28.520 ;
            RECT 14.525 28.190 15.375 28.520 ;
            RECT 17.815 28.190 18.665 28.520 ;
            RECT 21.105 28.190 21.955 28.520 ;
            RECT 24.395 28.190 25.245 28.520 ;
            RECT 27.685 28.190 28.535 28.520 ;
            RECT 0.060 0.040 0.230 0.370 ;
            RECT 0.060 28.130 0.230 28.460 ;
            RECT 3.350 0.040 3.520 0.370 ;
            RECT 3.350 28.130 3.520 28.460 ;
            RECT 6.640 0.040 6.810 0.370 ;
            RECT 6.640 28.130 6.810 28.460 ;
            RECT 9.930 0.040 10.100 0.370 ;
            RECT 9.930 28.130 10.100 28.460 ;
            RECT 13.220 0.040 13.390 0.370 ;
            RECT 13.220 28.130 13.390 28.460 ;
            RECT 16.510 0.040 16.680 0.370 ;
            RECT 16.510 28.130 16.680 28.460 ;
            RECT 19.800 0.040 19.970 0.370 ;
            RECT 19.800 28.130 19.970 28.460 ;
            RECT 23.090 0.040 23.260 0.370 ;
            RECT 23.090 28.130 23.260 28.460 ;
            RECT 26.380 0.040 26.550 0.370 ;
            RECT 26.380 28.130 26.550 28.460 ;
            RECT 29.670 0.040 29.840 0.370 ;
            RECT 29.670 28.130 29.840 28.460 ;
            RECT -0.920 -0.920 30.820 -0.630 ;
            RECT -0.920 29.130 30.820 29.420 ;
            RECT -0.920 -0.630 -0.630 29.130 ;
            RECT 30.530 -0.630 30.820 29.130 ;
    END
END photodiode
END LIBRARY

