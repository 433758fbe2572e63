# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO cf_mim_odd
    CLASS BLOCK  ;
    FOREIGN cf_mim_odd -0.140 -0.140 ;
    ORIGIN 0.140 0.140 ;
    SIZE 3.385 BY 6.605 ;
    PIN top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 0.085 0.195 2.415 6.125 ;
        END
    END top
    PIN bottom
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT -0.140 -0.140 2.645 6.465 ;
                RECT 2.645 2.860 3.245 3.460 ;
        END
    END bottom
    OBS
        LAYER via3 ;
            RECT 0.150 0.260 0.350 0.460 ;
            RECT 0.150 0.660 0.350 0.860 ;
            RECT 0.150 1.060 0.350 1.260 ;
            RECT 0.150 1.460 0.350 1.660 ;
            RECT 0.150 1.860 0.350 2.060 ;
            RECT 0.150 2.260 0.350 2.460 ;
            RECT 0.150 2.660 0.350 2.860 ;
            RECT 0.150 3.060 0.350 3.260 ;
            RECT 0.150 3.460 0.350 3.660 ;
            RECT 0.150 3.860 0.350 4.060 ;
            RECT 0.150 4.260 0.350 4.460 ;
            RECT 0.150 4.660 0.350 4.860 ;
            RECT 0.150 5.060 0.350 5.260 ;
            RECT 0.150 5.460 0.350 5.660 ;
            RECT 0.150 5.860 0.350 6.060 ;
            RECT 0.550 0.260 0.750 0.460 ;
            RECT 0.550 0.660 0.750 0.860 ;
            RECT 0.550 1.060 0.750 1.260 ;
            RECT 0.550 1.460 0.750 1.660 ;
            RECT 0.550 1.860 0.750 2.060 ;
            RECT 0.550 2.260 0.750 2.460 ;
            RECT 0.550 2.660 0.750 2.860 ;
            RECT 0.550 3.060 0.750 3.260 ;
            RECT 0.550 3.460 0.750 3.660 ;
            RECT 0.550 3.860 0.750 4.060 ;
            RECT 0.550 4.260 0.750 4.460 ;
            RECT 0.550 4.660 0.750 4.860 ;
            RECT 0.550 5.060 0.750 5.260 ;
            RECT 0.550 5.460 0.750 5.660 ;
            RECT 0.550 5.860 0.750 6.060 ;
            RECT 0.950 0.260 1.150 0.460 ;
            RECT 0.950 0.660 1.150 0.860 ;
            RECT 0.950 1.060 1.150 1.260 ;
            RECT 0.950 1.460 1.150 1.660 ;
            RECT 0.950 1.860 1.150 2.060 ;
            RECT 0.950 2.260 1.150 2.460 ;
            RECT 0.950 2.660 1.150 2.860 ;
            RECT 0.950 3.060 1.150 3.260 ;
            RECT 0.950 3.460 1.150 3.660 ;
            RECT 0.950 3.860 1.150 4.060 ;
            RECT 0.950 4.260 1.150 4.460 ;
            RECT 0.950 4.660 1.150 4.860 ;
            RECT 0.950 5.060 1.150 5.260 ;
            RECT 0.950 5.460 1.150 5.660 ;
            RECT 0.950 5.860 1.150 6.060 ;
            RECT 1.350 0.260 1.550 0.460 ;
            RECT 1.350 0.660 1.550 0.860 ;
            RECT 1.350 1.060 1.550 1.260 ;
            RECT 1.350 1.460 1.550 1.660 ;
            RECT 1.350 1.860 1.550 2.060 ;
            RECT 1.350 2.260 1.550 2.460 ;
            RECT 1.350 2.660 1.550 2.860 ;
            RECT 1.350 3.060 1.550 3.260 ;
            RECT 1.350 3.460 1.550 3.660 ;
            RECT 1.350 3.860 1.550 4.060 ;
            RECT 1.350 4.260 1.550 4.460 ;
            RECT 1.350 4.660 1.550 4.860 ;
            RECT 1.350 5.060 1.550 5.260 ;
            RECT 1.350 5.460 1.550 5.660 ;
            RECT 1.350 5.860 1.550 6.060 ;
            RECT 1.750 0.260 1.950 0.460 ;
            RECT 1.750 0.660 1.950 0.860 ;
            RECT 1.750 1.060 1.950 1.260 ;
            RECT 1.750 1.460 1.950 1.660 ;
            RECT 1.750 1.860 1.950 2.060 ;
            RECT 1.750 2.260 1.950 2.460 ;
            RECT 1.750 2.660 1.950 2.860 ;
            RECT 1.750 3.060 1.950 3.260 ;
            RECT 1.750 3.460 1.950 3.660 ;
            RECT 1.750 3.860 1.950 4.060 ;
            RECT 1.750 4.260 1.950 4.460 ;
            RECT 1.750 4.660 1.950 4.860 ;
            RECT 1.750 5.060 1.950 5.260 ;
            RECT 1.750 5.460 1.950 5.660 ;
            RECT 1.750 5.860 1.950 6.060 ;
            RECT 2.150 0.260 2.350 0.460 ;
            RECT 2.150 0.660 2.350 0.860 ;
            RECT 2.150 1.060 2.350 1.260 ;
            RECT 2.150 1.460 2.350 1.660 ;
            RECT 2.150 1.860 2.350 2.060 ;
            RECT 2.150 2.260 2.350 2.460 ;
            RECT 2.150 2.660 2.350 2.860 ;
            RECT 2.150 3.060 2.350 3.260 ;
            RECT 2.150 3.460 2.350 3.660 ;
            RECT 2.150 3.860 2.350 4.060 ;
            RECT 2.150 4.260 2.350 4.460 ;
            RECT 2.150 4.660 2.350 4.860 ;
            RECT 2.150 5.060 2.350 5.260 ;
            RECT 2.150 5.460 2.350 5.660 ;
            RECT 2.150 5.860 2.350 6.060 ;
    END
END cf_mim_odd
END LIBRARY

