VERSION 5.7 ;
MACRO rail_bias
  CLASS BLOCK ;
  SIZE 100.000 BY 48.000 ;
END rail_bias
END LIBRARY
