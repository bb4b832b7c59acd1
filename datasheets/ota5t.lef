VERSION 5.8 ; 
MACRO ota5t
    CLASS BLOCK  ;
    FOREIGN ota5t  ;
    ORIGIN 0.000 0.000 ;
    SIZE 51.950 BY 23.085 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 10.245 0.500 10.505 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 51.450 9.845 51.950 10.105 ; 
        END 
    END inn 
    PIN ibias 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 0.605 0.500 0.865 ; 
        END 
    END ibias 
    PIN out 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 51.050 9.075 51.310 21.735 ; 
        END 
    END out 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 14.205 22.630 37.745 22.890 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 1.085 0.140 50.865 0.400 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 1.130 0.185 50.820 22.845 ; 
        LAYER met1 ;
            RECT 0.640 0.140 51.310 22.890 ; 
        LAYER met2 ;
            RECT 0.000 0.605 51.950 22.425 ; 
    END 
END ota5t 
END LIBRARY 

