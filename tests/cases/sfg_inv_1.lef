VERSION 5.7 ;
MACRO sfg_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.040 ;
  SITE sfg_core ;
END sfg_inv_1
END LIBRARY
