VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000.5 ;
END UNITS

END LIBRARY
