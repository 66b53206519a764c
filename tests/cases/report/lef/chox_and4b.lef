MACRO chox_and4b
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.000 BY 5.600 ;
END chox_and4b
