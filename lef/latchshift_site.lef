# site: written by latchshift.lef from tech/template.toml and the cell layouts; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE lsc_core3v33
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END lsc_core3v33

END LIBRARY
