# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO photodiode_single
    CLASS BLOCK  ;
    FOREIGN photodiode_single -1.045 -1.045 ;
    ORIGIN 1.045 1.045 ;
    SIZE 27.345 BY 30.545 ;
    PIN anode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 8.340 28.195 16.910 28.595 ;
        END
    END anode
    PIN cathode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.080 25.255 0.320 ;
        END
    END cathode
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.920 -0.920 26.175 -0.630 ;
                RECT -0.920 29.085 26.175 29.375 ;
                RECT -0.920 -0.630 -0.630 29.085 ;
                RECT 25.885 -0.630 26.175 29.085 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 8.290 28.145 16.960 28.475 ;
            RECT 0.060 0.040 0.230 0.370 ;
            RECT 0.060 28.085 0.230 28.415 ;
            RECT 25.025 0.040 25.195 0.370 ;
            RECT 25.025 28.085 25.195 28.415 ;
            RECT -0.920 -0.920 26.175 -0.630 ;
            RECT -0.920 29.085 26.175 29.375 ;
            RECT -0.920 -0.630 -0.630 29.085 ;
            RECT 25.885 -0.630 26.175 29.085 ;
    END
END photodiode_single
END LIBRARY

