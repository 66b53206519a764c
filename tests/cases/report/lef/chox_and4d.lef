MACRO chox_and4d
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.000 BY 5.600 ;
END chox_and4d
