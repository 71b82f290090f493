VERSION 5.7 ;
MACRO demo_inv
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END demo_inv
MACRO demo_bad
  SIZE 1.38 2.72 ;
END demo_bad
MACRO demo_nosize
  CLASS CORE ;
END demo_nosize
END LIBRARY
