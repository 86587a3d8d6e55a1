MACRO other_1
  SIZE 1.000 BY 2.000 ;
END other_1
MACRO small_1
  CLASS BLOCK ;
  SIZE 36.000 BY 48.000 ;
END small_1
