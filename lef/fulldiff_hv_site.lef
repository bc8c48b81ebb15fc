# fulldiff_hv_site.lef -- written by 'fulldiff layout' from layout/template.tcl; do not edit
VERSION 5.7 ;
SITE fulldiff_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 1.440 BY 5.040 ;
END fulldiff_hv_site
END LIBRARY
