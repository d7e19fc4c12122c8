MACRO zdg_inv_1
  CLASS CORE ;
  SIZE 2.300 BY 2.375 ;
END zdg_inv_1
