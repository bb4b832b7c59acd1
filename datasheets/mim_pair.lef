VERSION 5.8 ; 
MACRO mim_pair
    CLASS BLOCK  ;
    FOREIGN mim_pair  ;
    ORIGIN 0.000 0.000 ;
    SIZE 45.435 BY 33.980 ;
    PIN a1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 0.915 8.360 1.315 17.540 ; 
        END 
    END a1 
    PIN a2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.615 16.440 2.015 25.620 ; 
        END 
    END a2 
    PIN b1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 44.120 16.440 44.520 25.620 ; 
        END 
    END b1 
    PIN b2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 43.420 8.360 43.820 17.540 ; 
        END 
    END b2 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.140 0.140 45.295 0.400 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0.185 0.185 45.250 33.795 ; 
        LAYER met1 ;
            RECT 0.140 0.110 45.295 33.870 ; 
        LAYER met2 ;
            RECT 0.110 0.140 45.325 33.840 ; 
        LAYER met3 ;
            RECT 1.615 0.915 43.820 33.065 ; 
        LAYER met4 ;
            RECT 0.915 1.395 44.520 32.585 ; 
    END 
END mim_pair 
END LIBRARY 

