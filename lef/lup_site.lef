VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE lup_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 10.08 ;
END lup_site

END LIBRARY
