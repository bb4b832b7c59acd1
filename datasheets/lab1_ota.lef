VERSION 5.8 ; 
MACRO lab1_ota
    CLASS BLOCK  ;
    FOREIGN lab1_ota  ;
    ORIGIN 0.000 0.000 ;
    SIZE 54.510 BY 159.400 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 22.950 0.000 23.350 0.500 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 16.390 0.000 16.790 0.500 ; 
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
                RECT 3.345 0.000 3.745 0.500 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 50.770 0.000 51.170 0.500 ; 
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
                RECT 24.350 0.000 24.750 0.500 ; 
        END 
    END vcmref 
    OBS 
        LAYER li1 ;
            RECT 0.230 1.285 54.280 159.215 ; 
        LAYER met1 ;
            RECT 0.195 1.240 54.315 159.260 ; 
        LAYER met2 ;
            RECT 0.165 1.695 54.345 105.730 ; 
        LAYER met3 ;
            RECT 0.325 0.000 54.185 158.485 ; 
        LAYER met4 ;
            RECT 0.180 0.000 54.330 158.485 ; 
    END 
END lab1_ota 
END LIBRARY 

