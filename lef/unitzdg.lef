# site unitzdg, written by gen/build.tcl from tech/template.tcl
VERSION 5.7 ;
SITE unitzdg
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END unitzdg
END LIBRARY
