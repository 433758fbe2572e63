# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO rf_string_seg1
    CLASS BLOCK  ;
    FOREIGN rf_string_seg1 -0.895 -0.895 ;
    ORIGIN 0.895 0.895 ;
    SIZE 3.800 BY 6.460 ;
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
                RECT 0.890 2.545 1.120 4.635 ;
        END
    END b
    PIN sub
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.060 0.035 0.290 2.125 ;
                RECT 0.060 2.545 0.290 4.635 ;
                RECT 1.720 0.035 1.950 2.125 ;
                RECT 1.720 2.545 1.950 4.635 ;
                RECT -0.480 0.035 0.290 2.125 ;
                RECT -0.480 2.545 0.290 4.635 ;
                RECT 1.720 0.035 2.490 2.125 ;
                RECT 1.720 2.545 2.490 4.635 ;
                RECT -0.770 -0.770 2.780 -0.480 ;
                RECT -0.770 5.150 2.780 5.440 ;
                RECT -0.770 -0.480 -0.480 5.150 ;
                RECT 2.490 -0.480 2.780 5.150 ;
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
            RECT -0.770 -0.770 2.780 -0.480 ;
            RECT -0.770 5.150 2.780 5.440 ;
            RECT -0.770 -0.480 -0.480 5.150 ;
            RECT 2.490 -0.480 2.780 5.150 ;
    END
END rf_string_seg1
END LIBRARY

