VERSION 5.7 ;

LAYER met1
  TYPE ROUTING ;
  # WIDTH 9 ;
  WIDTH 0.14 ;       # was WIDTH 9 ;
  #RESISTANCE RPERSQ 5 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  EDGECAPACITANCE 40.567E-6 ;
  PROPERTY LEF58_TYPE "TYPE ROUTING ; WIDTH 9 ;" ;
END met1

END LIBRARY
