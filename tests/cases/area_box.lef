MACRO area_box
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 12.500 BY 4.000 ;
END area_box
