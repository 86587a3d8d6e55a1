VERSION 5.7 ;
MACRO rail_load
  CLASS BLOCK ;
  FOREIGN rail_load ;
END rail_load
END LIBRARY
