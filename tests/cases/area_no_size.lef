MACRO area_no_size
  CLASS BLOCK ;
  SIZE 12.5 BY ;
END area_no_size
