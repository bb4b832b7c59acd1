VERSION 5.8 ; 
MACRO lab1_ota
    CLASS BLOCK  ;
    FOREIGN lab1_ota  ;
    ORIGIN 0.000 0.000 ;
    SIZE 54.510 BY 174.055 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 29.150 0.000 29.550 0.500 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 18.390 0.000 18.790 0.500 ; 
        END 
    END vss 
    PIN ibias 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 27.050 0.000 27.450 0.500 ; 
        END 
    END ibias 
    PIN inp 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 13.425 0.000 13.825 0.500 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 40.685 0.000 41.085 0.500 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 4.360 0.000 4.760 0.500 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 49.755 0.000 50.155 0.500 ; 
        END 
    END outn 
    PIN cmsp 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 19.095 0.000 19.495 0.500 ; 
        END 
    END cmsp 
    PIN cmsn 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 35.020 0.000 35.420 0.500 ; 
        END 
    END cmsn 
    PIN vcmref 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 25.650 0.000 26.050 0.500 ; 
        END 
    END vcmref 
    OBS 
        LAYER li1 ;
            RECT 0.230 1.285 54.280 173.870 ; 
        LAYER met1 ;
            RECT 0.195 1.240 54.315 173.915 ; 
        LAYER met2 ;
            RECT 0.165 1.695 54.345 122.415 ; 
        LAYER met3 ;
            RECT 3.660 0.000 50.855 173.140 ; 
        LAYER met4 ;
            RECT 3.660 99.995 50.855 173.140 ; 
    END 
END lab1_ota 
END LIBRARY 

