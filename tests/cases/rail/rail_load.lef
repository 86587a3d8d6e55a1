VERSION 5.7 ;
MACRO rail_other
  CLASS BLOCK ;
  SIZE 12.000 BY 48.000 ;
END rail_other
MACRO rail_load
  CLASS BLOCK ;
  SIZE 300.000 BY 48.000 ;
END rail_load
END LIBRARY
