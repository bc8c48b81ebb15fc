# ----------------------------------------------------------------------
# unrouted.def -- placed, with one signal and one supply net unrouted
# ----------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN unrouted_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14400 10080 ) ;
ROW ROW_0 fulldiff_hv_site 0 0 N DO 10 BY 1 STEP 1440 0 ;
ROW ROW_1 fulldiff_hv_site 0 5040 FS DO 10 BY 1 STEP 1440 0 ;
COMPONENTS 2 ;
    - u0 inv_hv + PLACED ( 0 0 ) N ;
    - u1 inv_hv + PLACED ( 2880 0 ) N ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDD ( u0 VDD ) ( u1 VDD ) + USE POWER ;
END SPECIALNETS
NETS 2 ;
    - n1 ( u0 Y ) ( u1 A ) ;
    - y ( u1 Y ) ;
END NETS
END DESIGN
