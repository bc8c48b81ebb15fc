# ----------------------------------------------------------------------
# gap_rows_mirror.def -- one site apart across rows, the left cell in the MX row, the right one fixed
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
    - u0 inv_hv + PLACED ( 0 5040 ) FS ;
    - u1 inv_hv + FIXED ( 4320 0 ) N ;
END COMPONENTS
END DESIGN
