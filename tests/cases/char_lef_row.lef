MACRO zdg_inv_1
  CLASS CORE ;
  SIZE 2.300 BY 2.380 ;
END zdg_inv_1
