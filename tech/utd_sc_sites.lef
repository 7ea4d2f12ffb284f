# ----------------------------------------------------------------------------
# utd_sc_sites.lef: double-height site of the utd_sc library
# ----------------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE utd_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END utd_dbl

END LIBRARY
