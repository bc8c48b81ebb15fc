# ----------------------------------------------------------------------
# gap_macro.def -- a fixed dycml_xor2_hv block one site left of an inv_hv
# ----------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN nbl_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 34560 10080 ) ;
ROW ROW_0 fulldiff_hv_site 0 0 N DO 24 BY 1 STEP 1440 0 ;
ROW ROW_1 fulldiff_hv_site 0 5040 FS DO 24 BY 1 STEP 1440 0 ;
COMPONENTS 2 ;
    - m0 dycml_xor2_hv + FIXED ( 0 0 ) N ;
    - u0 inv_hv + PLACED ( 28800 0 ) N ;
END COMPONENTS
END DESIGN
