# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia3_cf
    CLASS BLOCK  ;
    FOREIGN tia3_cf -0.140 -0.140 ;
    ORIGIN 0.140 0.140 ;
    SIZE 3.880 BY 3.280 ;
    PIN top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 0.135 0.135 2.865 2.865 ;
        END
    END top
    PIN bottom
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT -0.140 -0.140 3.140 3.140 ;
                RECT 3.140 1.200 3.740 1.800 ;
        END
    END bottom
    OBS
        LAYER via3 ;
            RECT 0.200 0.200 0.400 0.400 ;
            RECT 0.200 0.600 0.400 0.800 ;
            RECT 0.200 1.000 0.400 1.200 ;
            RECT 0.200 1.400 0.400 1.600 ;
            RECT 0.200 1.800 0.400 2.000 ;
            RECT 0.200 2.200 0.400 2.400 ;
            RECT 0.200 2.600 0.400 2.800 ;
            RECT 0.600 0.200 0.800 0.400 ;
            RECT 0.600 0.600 0.800 0.800 ;
            RECT 0.600 1.000 0.800 1.200 ;
            RECT 0.600 1.400 0.800 1.600 ;
            RECT 0.600 1.800 0.800 2.000 ;
            RECT 0.600 2.200 0.800 2.400 ;
            RECT 0.600 2.600 0.800 2.800 ;
            RECT 1.000 0.200 1.200 0.400 ;
            RECT 1.000 0.600 1.200 0.800 ;
            RECT 1.000 1.000 1.200 1.200 ;
            RECT 1.000 1.400 1.200 1.600 ;
            RECT 1.000 1.800 1.200 2.000 ;
            RECT 1.000 2.200 1.200 2.400 ;
            RECT 1.000 2.600 1.200 2.800 ;
            RECT 1.400 0.200 1.600 0.400 ;
            RECT 1.400 0.600 1.600 0.800 ;
            RECT 1.400 1.000 1.600 1.200 ;
            RECT 1.400 1.400 1.600 1.600 ;
            RECT 1.400 1.800 1.600 2.000 ;
            RECT 1.400 2.200 1.600 2.400 ;
            RECT 1.400 2.600 1.600 2.800 ;
            RECT 1.800 0.200 2.000 0.400 ;
            RECT 1.800 0.600 2.000 0.800 ;
            RECT 1.800 1.000 2.000 1.200 ;
            RECT 1.800 1.400 2.000 1.600 ;
            RECT 1.800 1.800 2.000 2.000 ;
            RECT 1.800 2.200 2.000 2.400 ;
            RECT 1.800 2.600 2.000 2.800 ;
            RECT 2.200 0.200 2.400 0.400 ;
            RECT 2.200 0.600 2.400 0.800 ;
            RECT 2.200 1.000 2.400 1.200 ;
            RECT 2.200 1.400 2.400 1.600 ;
            RECT 2.200 1.800 2.400 2.000 ;
            RECT 2.200 2.200 2.400 2.400 ;
            RECT 2.200 2.600 2.400 2.800 ;
            RECT 2.600 0.200 2.800 0.400 ;
            RECT 2.600 0.600 2.800 0.800 ;
            RECT 2.600 1.000 2.800 1.200 ;
            RECT 2.600 1.400 2.800 1.600 ;
            RECT 2.600 1.800 2.800 2.000 ;
            RECT 2.600 2.200 2.800 2.400 ;
            RECT 2.600 2.600 2.800 2.800 ;
    END
END tia3_cf
END LIBRARY

