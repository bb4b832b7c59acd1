VERSION 5.8 ; 
MACRO nquad
    CLASS BLOCK  ;
    FOREIGN nquad  ;
    ORIGIN 0.000 0.000 ;
    SIZE 14.610 BY 7.440 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.870 3.210 1.130 4.230 ; 
        END 
    END da 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.470 2.030 0.730 5.410 ; 
        END 
    END s 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.070 0.940 0.330 6.900 ; 
        END 
    END ga 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 13.480 1.440 13.740 6.000 ; 
        END 
    END db 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 14.280 0.540 14.540 6.500 ; 
        END 
    END gb 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 1.315 0.140 13.295 0.400 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 1.360 0.185 13.250 7.255 ; 
        LAYER met1 ;
            RECT 0.070 0.140 14.540 7.300 ; 
        LAYER met2 ;
            RECT 0.000 0.570 14.610 6.870 ; 
    END 
END nquad 
END LIBRARY 

