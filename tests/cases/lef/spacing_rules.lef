VERSION 5.7 ;

LAYER plain_larger
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.14 ;
  SPACING 0.3 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.25 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  EDGECAPACITANCE 40.567E-6 ;
END plain_larger

LAYER table_larger
  TYPE ROUTING ;
  DIRECTION vertical ;
  WIDTH 0.14 ;
  SPACING 0.2 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.25 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  EDGECAPACITANCE 40.567E-6 ;
END table_larger

LAYER keywords
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACING 0.5 RANGE 3 100 ;
  SPACING 0.6 ENDOFLINE 0.2 WITHIN 0.1 ;
  SPACING 0.14 ;
  SPACING 0.12 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  EDGECAPACITANCE 40.567E-6 ;
END keywords

LAYER last_column
  TYPE ROUTING ;
  WIDTH 0.2 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00    10.00
  WIDTH 0.00        0.18    0.19    0.20
  WIDTH 0.39        0.21    0.24    0.60 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE CPERSQDIST 1.81E-05 ;
  EDGECAPACITANCE 4.47E-05 ;
END last_column

LAYER bare
  TYPE ROUTING ;
  WIDTH 0.2 ;
  SPACINGTABLE TWOWIDTHS
     WIDTH 0.0 0.3
     WIDTH 0.5 0.4 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE CPERSQDIST 1.81E-05 ;
  EDGECAPACITANCE 4.47E-05 ;
END bare

END LIBRARY
