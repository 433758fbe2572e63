# abstract written by ocaline-sizer lef from the tiler's layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO photodiode_wide
    CLASS BLOCK  ;
    FOREIGN photodiode_wide -1.045 -1.045 ;
    ORIGIN 1.045 1.045 ;
    SIZE 29.600 BY 14.435 ;
    PIN anode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.500 12.085 25.005 12.485 ;
        END
    END anode
    PIN cathode
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.080 27.510 0.320 ;
        END
    END cathode
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.920 -0.920 28.430 -0.630 ;
                RECT -0.920 12.975 28.430 13.265 ;
                RECT -0.920 -0.630 -0.630 12.975 ;
                RECT 28.140 -0.630 28.430 12.975 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 2.440 12.035 4.650 12.365 ;
            RECT 9.245 12.035 11.455 12.365 ;
            RECT 16.050 12.035 18.260 12.365 ;
            RECT 22.855 12.035 25.065 12.365 ;
            RECT 0.060 0.040 0.230 0.370 ;
            RECT 0.060 11.975 0.230 12.305 ;
            RECT 6.865 0.040 7.035 0.370 ;
            RECT 6.865 11.975 7.035 12.305 ;
            RECT 13.670 0.040 13.840 0.370 ;
            RECT 13.670 11.975 13.840 12.305 ;
            RECT 20.475 0.040 20.645 0.370 ;
            RECT 20.475 11.975 20.645 12.305 ;
            RECT 27.280 0.040 27.450 0.370 ;
            RECT 27.280 11.975 27.450 12.305 ;
            RECT -0.920 -0.920 28.430 -0.630 ;
            RECT -0.920 12.975 28.430 13.265 ;
            RECT -0.920 -0.630 -0.630 12.975 ;
            RECT 28.140 -0.630 28.430 12.975 ;
    END
END photodiode_wide
END LIBRARY

