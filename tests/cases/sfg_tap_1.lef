VERSION 5.7 ;
MACRO sfg_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SITE sfg_core ;
END sfg_tap_1
END LIBRARY
