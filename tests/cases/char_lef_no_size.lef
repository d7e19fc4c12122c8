MACRO zdg_inv_1
  CLASS CORE ;
END zdg_inv_1
