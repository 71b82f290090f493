VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
  DATABASE MICRONS 2000 ;
END UNITS

END LIBRARY
