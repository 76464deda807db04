# Test case for tests/test_techlef.py: UNITS scales capacitance by 10, which the reader must refuse.
VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
  CAPACITANCE PICOFARADS 10 ;
END UNITS

LAYER Metal4
  TYPE		ROUTING ;
  WIDTH		0.20 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE  CPERSQDIST 8.94E-06 ;
  EDGECAPACITANCE  4.50E-05 ;
END Metal4

END LIBRARY
