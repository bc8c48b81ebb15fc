# ----------------------------------------------------------------------
# gap_fixed_left.def -- one site apart across rows, the left cell fixed
# ----------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN nbl_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14400 10080 ) ;
ROW ROW_0 fulldiff_hv_site 0 0 N DO 10 BY 1 STEP 1440 0 ;
ROW ROW_1 fulldiff_hv_site 0 5040 FS DO 10 BY 1 STEP 1440 0 ;
COMPONENTS 2 ;
    - u0 inv_hv + FIXED ( 0 0 ) N ;
    - u1 inv_hv + PLACED ( 4320 5040 ) FS ;
END COMPONENTS
END DESIGN
