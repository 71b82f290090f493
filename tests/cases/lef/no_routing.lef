VERSION 5.7 ;

LAYER nwell
  TYPE MASTERSLICE ;
END nwell

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  RESISTANCE 9.30 ;
END mcon

END LIBRARY
