# Test case for tests/test_techlef.py: Metal2 CPERSQDIST is garbled (1.81E-0S), so the reader must fail.
VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  WIDTH		0.20 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE  CPERSQDIST 1.81E-0S ;
  EDGECAPACITANCE  4.47E-05 ;
END Metal2

END LIBRARY
