VERSION 5.8 ; 
MACRO hpo_pair
    CLASS BLOCK  ;
    FOREIGN hpo_pair  ;
    ORIGIN 0.000 0.000 ;
    SIZE 17.870 BY 16.435 ;
    PIN a1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.100 0.000 3.360 0.500 ; 
        END 
    END a1 
    PIN a2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 14.510 0.000 14.770 0.500 ; 
        END 
    END a2 
    PIN b1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 4.730 0.000 4.990 0.500 ; 
        END 
    END b1 
    PIN b2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 12.880 0.000 13.140 0.500 ; 
        END 
    END b2 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.140 0.515 17.730 0.775 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0.185 0.560 17.685 16.250 ; 
        LAYER met1 ;
            RECT 0.140 0.515 17.730 16.295 ; 
        LAYER met2 ;
            RECT 2.870 0.000 15.000 14.735 ; 
    END 
END hpo_pair 
END LIBRARY 

