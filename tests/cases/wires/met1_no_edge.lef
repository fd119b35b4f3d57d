VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
END UNITS

LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;
  RESISTANCE RPERSQ 12.8 ;
  CAPACITANCE CPERSQDIST 36.9866E-6 ;
  EDGECAPACITANCE 37.759E-6 ;
END li1

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.2 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.2
     WIDTH 3 0.28 ;
  # RESISTANCE RPERSQ 0.5 ;  older figure, kept for reference
  CAPACITANCE CPERSQDIST 30E-6 ;
  RESISTANCE RPERSQ 0.1 ;
END met1

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 16.9423E-6 ;
  EDGECAPACITANCE 35.0151E-6 ;
END met2

END LIBRARY
