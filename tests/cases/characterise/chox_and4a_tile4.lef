# Stand-in for the tile's LEF until it is laid out: four 6.0 um slices side by side
VERSION 5.7 ;
MACRO chox_and4a_tile4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 24.000 BY 5.600 ;
END chox_and4a_tile4
END LIBRARY
