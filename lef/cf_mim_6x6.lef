# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO cf_mim_6x6
    CLASS BLOCK  ;
    FOREIGN cf_mim_6x6 -0.140 -0.140 ;
    ORIGIN 0.140 0.140 ;
    SIZE 6.880 BY 6.280 ;
    PIN top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 0.235 0.235 5.765 5.765 ;
        END
    END top
    PIN bottom
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT -0.140 -0.140 6.140 6.140 ;
                RECT 6.140 2.700 6.740 3.300 ;
        END
    END bottom
    OBS
        LAYER via3 ;
            RECT 0.300 0.300 0.500 0.500 ;
            RECT 0.300 0.700 0.500 0.900 ;
            RECT 0.300 1.100 0.500 1.300 ;
            RECT 0.300 1.500 0.500 1.700 ;
            RECT 0.300 1.900 0.500 2.100 ;
            RECT 0.300 2.300 0.500 2.500 ;
            RECT 0.300 2.700 0.500 2.900 ;
            RECT 0.300 3.100 0.500 3.300 ;
            RECT 0.300 3.500 0.500 3.700 ;
            RECT 0.300 3.900 0.500 4.100 ;
            RECT 0.300 4.300 0.500 4.500 ;
            RECT 0.300 4.700 0.500 4.900 ;
            RECT 0.300 5.100 0.500 5.300 ;
            RECT 0.300 5.500 0.500 5.700 ;
            RECT 0.700 0.300 0.900 0.500 ;
            RECT 0.700 0.700 0.900 0.900 ;
            RECT 0.700 1.100 0.900 1.300 ;
            RECT 0.700 1.500 0.900 1.700 ;
            RECT 0.700 1.900 0.900 2.100 ;
            RECT 0.700 2.300 0.900 2.500 ;
            RECT 0.700 2.700 0.900 2.900 ;
            RECT 0.700 3.100 0.900 3.300 ;
            RECT 0.700 3.500 0.900 3.700 ;
            RECT 0.700 3.900 0.900 4.100 ;
            RECT 0.700 4.300 0.900 4.500 ;
            RECT 0.700 4.700 0.900 4.900 ;
            RECT 0.700 5.100 0.900 5.300 ;
            RECT 0.700 5.500 0.900 5.700 ;
            RECT 1.100 0.300 1.300 0.500 ;
            RECT 1.100 0.700 1.300 0.900 ;
            RECT 1.100 1.100 1.300 1.300 ;
            RECT 1.100 1.500 1.300 1.700 ;
            RECT 1.100 1.900 1.300 2.100 ;
            RECT 1.100 2.300 1.300 2.500 ;
            RECT 1.100 2.700 1.300 2.900 ;
            RECT 1.100 3.100 1.300 3.300 ;
            RECT 1.100 3.500 1.300 3.700 ;
            RECT 1.100 3.900 1.300 4.100 ;
            RECT 1.100 4.300 1.300 4.500 ;
            RECT 1.100 4.700 1.300 4.900 ;
            RECT 1.100 5.100 1.300 5.300 ;
            RECT 1.100 5.500 1.300 5.700 ;
            RECT 1.500 0.300 1.700 0.500 ;
            RECT 1.500 0.700 1.700 0.900 ;
            RECT 1.500 1.100 1.700 1.300 ;
            RECT 1.500 1.500 1.700 1.700 ;
            RECT 1.500 1.900 1.700 2.100 ;
            RECT 1.500 2.300 1.700 2.500 ;
            RECT 1.500 2.700 1.700 2.900 ;
            RECT 1.500 3.100 1.700 3.300 ;
            RECT 1.500 3.500 1.700 3.700 ;
            RECT 1.500 3.900 1.700 4.100 ;
            RECT 1.500 4.300 1.700 4.500 ;
            RECT 1.500 4.700 1.700 4.900 ;
            RECT 1.500 5.100 1.700 5.300 ;
            RECT 1.500 5.500 1.700 5.700 ;
            RECT 1.900 0.300 2.100 0.500 ;
            RECT 1.900 0.700 2.100 0.900 ;
            RECT 1.900 1.100 2.100 1.300 ;
            RECT 1.900 1.500 2.100 1.700 ;
            RECT 1.900 1.900 2.100 2.100 ;
            RECT 1.900 2.300 2.100 2.500 ;
            RECT 1.900 2.700 2.100 2.900 ;
            RECT 1.900 3.100 2.100 3.300 ;
            RECT 1.900 3.500 2.100 3.700 ;
            RECT 1.900 3.900 2.100 4.100 ;
            RECT 1.900 4.300 2.100 4.500 ;
            RECT 1.900 4.700 2.100 4.900 ;
            RECT 1.900 5.100 2.100 5.300 ;
            RECT 1.900 5.500 2.100 5.700 ;
            RECT 2.300 0.300 2.500 0.500 ;
            RECT 2.300 0.700 2.500 0.900 ;
            RECT 2.300 1.100 2.500 1.300 ;
            RECT 2.300 1.500 2.500 1.700 ;
            RECT 2.300 1.900 2.500 2.100 ;
            RECT 2.300 2.300 2.500 2.500 ;
            RECT 2.300 2.700 2.500 2.900 ;
            RECT 2.300 3.100 2.500 3.300 ;
            RECT 2.300 3.500 2.500 3.700 ;
            RECT 2.300 3.900 2.500 4.100 ;
            RECT 2.300 4.300 2.500 4.500 ;
            RECT 2.300 4.700 2.500 4.900 ;
            RECT 2.300 5.100 2.500 5.300 ;
            RECT 2.300 5.500 2.500 5.700 ;
            RECT 2.700 0.300 2.900 0.500 ;
            RECT 2.700 0.700 2.900 0.900 ;
            RECT 2.700 1.100 2.900 1.300 ;
            RECT 2.700 1.500 2.900 1.700 ;
            RECT 2.700 1.900 2.900 2.100 ;
            RECT 2.700 2.300 2.900 2.500 ;
            RECT 2.700 2.700 2.900 2.900 ;
            RECT 2.700 3.100 2.900 3.300 ;
            RECT 2.700 3.500 2.900 3.700 ;
            RECT 2.700 3.900 2.900 4.100 ;
            RECT 2.700 4.300 2.900 4.500 ;
            RECT 2.700 4.700 2.900 4.900 ;
            RECT 2.700 5.100 2.900 5.300 ;
            RECT 2.700 5.500 2.900 5.700 ;
            RECT 3.100 0.300 3.300 0.500 ;
            RECT 3.100 0.700 3.300 0.900 ;
            RECT 3.100 1.100 3.300 1.300 ;
            RECT 3.100 1.500 3.300 1.700 ;
            RECT 3.100 1.900 3.300 2.100 ;
            RECT 3.100 2.300 3.300 2.500 ;
            RECT 3.100 2.700 3.300 2.900 ;
            RECT 3.100 3.100 3.300 3.300 ;
            RECT 3.100 3.500 3.300 3.700 ;
            RECT 3.100 3.900 3.300 4.100 ;
            RECT 3.100 4.300 3.300 4.500 ;
            RECT 3.100 4.700 3.300 4.900 ;
            RECT 3.100 5.100 3.300 5.300 ;
            RECT 3.100 5.500 3.300 5.700 ;
            RECT 3.500 0.300 3.700 0.500 ;
            RECT 3.500 0.700 3.700 0.900 ;
            RECT 3.500 1.100 3.700 1.300 ;
            RECT 3.500 1.500 3.700 1.700 ;
            RECT 3.500 1.900 3.700 2.100 ;
            RECT 3.500 2.300 3.700 2.500 ;
            RECT 3.500 2.700 3.700 2.900 ;
            RECT 3.500 3.100 3.700 3.300 ;
            RECT 3.500 3.500 3.700 3.700 ;
            RECT 3.500 3.900 3.700 4.100 ;
            RECT 3.500 4.300 3.700 4.500 ;
            RECT 3.500 4.700 3.700 4.900 ;
            RECT 3.500 5.100 3.700 5.300 ;
            RECT 3.500 5.500 3.700 5.700 ;
            RECT 3.900 0.300 4.100 0.500 ;
            RECT 3.900 0.700 4.100 0.900 ;
            RECT 3.900 1.100 4.100 1.300 ;
            RECT 3.900 1.500 4.100 1.700 ;
            RECT 3.900 1.900 4.100 2.100 ;
            RECT 3.900 2.300 4.100 2.500 ;
            RECT 3.900 2.700 4.100 2.900 ;
            RECT 3.900 3.100 4.100 3.300 ;
            RECT 3.900 3.500 4.100 3.700 ;
            RECT 3.900 3.900 4.100 4.100 ;
            RECT 3.900 4.300 4.100 4.500 ;
            RECT 3.900 4.700 4.100 4.900 ;
            RECT 3.900 5.100 4.100 5.300 ;
            RECT 3.900 5.500 4.100 5.700 ;
            RECT 4.300 0.300 4.500 0.500 ;
            RECT 4.300 0.700 4.500 0.900 ;
            RECT 4.300 1.100 4.500 1.300 ;
            RECT 4.300 1.500 4.500 1.700 ;
            RECT 4.300 1.900 4.500 2.100 ;
            RECT 4.300 2.300 4.500 2.500 ;
            RECT 4.300 2.700 4.500 2.900 ;
            RECT 4.300 3.100 4.500 3.300 ;
            RECT 4.300 3.500 4.500 3.700 ;
            RECT 4.300 3.900 4.500 4.100 ;
            RECT 4.300 4.300 4.500 4.500 ;
            RECT 4.300 4.700 4.500 4.900 ;
            RECT 4.300 5.100 4.500 5.300 ;
            RECT 4.300 5.500 4.500 5.700 ;
            RECT 4.700 0.300 4.900 0.500 ;
            RECT 4.700 0.700 4.900 0.900 ;
            RECT 4.700 1.100 4.900 1.300 ;
            RECT 4.700 1.500 4.900 1.700 ;
            RECT 4.700 1.900 4.900 2.100 ;
            RECT 4.700 2.300 4.900 2.500 ;
            RECT 4.700 2.700 4.900 2.900 ;
            RECT 4.700 3.100 4.900 3.300 ;
            RECT 4.700 3.500 4.900 3.700 ;
            RECT 4.700 3.900 4.900 4.100 ;
            RECT 4.700 4.300 4.900 4.500 ;
            RECT 4.700 4.700 4.900 4.900 ;
            RECT 4.700 5.100 4.900 5.300 ;
            RECT 4.700 5.500 4.900 5.700 ;
            RECT 5.100 0.300 5.300 0.500 ;
            RECT 5.100 0.700 5.300 0.900 ;
            RECT 5.100 1.100 5.300 1.300 ;
            RECT 5.100 1.500 5.300 1.700 ;
            RECT 5.100 1.900 5.300 2.100 ;
            RECT 5.100 2.300 5.300 2.500 ;
            RECT 5.100 2.700 5.300 2.900 ;
            RECT 5.100 3.100 5.300 3.300 ;
            RECT 5.100 3.500 5.300 3.700 ;
            RECT 5.100 3.900 5.300 4.100 ;
            RECT 5.100 4.300 5.300 4.500 ;
            RECT 5.100 4.700 5.300 4.900 ;
            RECT 5.100 5.100 5.300 5.300 ;
            RECT 5.100 5.500 5.300 5.700 ;
            RECT 5.500 0.300 5.700 0.500 ;
            RECT 5.500 0.700 5.700 0.900 ;
            RECT 5.500 1.100 5.700 1.300 ;
            RECT 5.500 1.500 5.700 1.700 ;
            RECT 5.500 1.900 5.700 2.100 ;
            RECT 5.500 2.300 5.700 2.500 ;
            RECT 5.500 2.700 5.700 2.900 ;
            RECT 5.500 3.100 5.700 3.300 ;
            RECT 5.500 3.500 5.700 3.700 ;
            RECT 5.500 3.900 5.700 4.100 ;
            RECT 5.500 4.300 5.700 4.500 ;
            RECT 5.500 4.700 5.700 4.900 ;
            RECT 5.500 5.100 5.700 5.300 ;
            RECT 5.500 5.500 5.700 5.700 ;
    END
END cf_mim_6x6
END LIBRARY

