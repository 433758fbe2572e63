# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia3_rf
    CLASS BLOCK  ;
    FOREIGN tia3_rf -0.895 -0.895 ;
    ORIGIN 0.895 0.895 ;
    SIZE 8.780 BY 6.460 ;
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
                RECT 5.870 2.545 6.100 4.635 ;
        END
    END b
    PIN sub
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.060 0.035 0.290 2.125 ;
                RECT 0.060 2.545 0.290 4.635 ;
                RECT 6.700 0.035 6.930 2.125 ;
                RECT 6.700 2.545 6.930 4.635 ;
                RECT -0.480 0.035 0.290 2.125 ;
                RECT -0.480 2.545 0.290 4.635 ;
                RECT 6.700 0.035 7.470 2.125 ;
                RECT 6.700 2.545 7.470 4.635 ;
                RECT -0.770 -0.770 7.760 -0.480 ;
                RECT -0.770 5.150 7.760 5.440 ;
                RECT -0.770 -0.480 -0.480 5.150 ;
                RECT 7.470 -0.480 7.760 5.150 ;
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
            RECT -0.770 -0.770 7.760 -0.480 ;
            RECT -0.770 5.150 7.760 5.440 ;
            RECT -0.770 -0.480 -0.480 5.150 ;
            RECT 7.470 -0.480 7.760 5.150 ;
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
            RECT 0.890 2.545 1.950 4.635 ;
            RECT 1.720 0.035 2.780 2.125 ;
            RECT 2.550 2.545 3.610 4.635 ;
            RECT 3.380 0.035 4.440 2.125 ;
            RECT 4.210 2.545 5.270 4.635 ;
            RECT 5.040 0.035 6.100 2.125 ;
    END
END tia3_rf
END LIBRARY

