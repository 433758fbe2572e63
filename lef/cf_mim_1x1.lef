# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO cf_mim_1x1
    CLASS BLOCK  ;
    FOREIGN cf_mim_1x1 -0.140 -0.140 ;
    ORIGIN 0.140 0.140 ;
    SIZE 1.880 BY 1.280 ;
    PIN top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 0.135 0.135 0.865 0.865 ;
        END
    END top
    PIN bottom
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT -0.140 -0.140 1.140 1.140 ;
                RECT 1.140 0.200 1.740 0.800 ;
        END
    END bottom
    OBS
        LAYER via3 ;
            RECT 0.200 0.200 0.400 0.400 ;
            RECT 0.200 0.600 0.400 0.800 ;
            RECT 0.600 0.200 0.800 0.400 ;
            RECT 0.600 0.600 0.800 0.800 ;
    END
END cf_mim_1x1
END LIBRARY

