VERSION 5.7 ;

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  DIRECTION DIAG45 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  EDGECAPACITANCE 40.567E-6 ;
END met1

END LIBRARY
