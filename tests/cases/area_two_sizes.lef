MACRO area_two_sizes
  CLASS BLOCK ;
  SIZE 12.500 BY 4.000 ;
  SIZE 1.000 BY 1.000 ;
END area_two_sizes
