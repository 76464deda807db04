# Test case for tests/test_techlef.py: Metal3 WIDTH is 0, just past the limit of a positive width.
VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal3
  TYPE		ROUTING ;
  WIDTH		0 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE  CPERSQDIST 1.20E-05 ;
  EDGECAPACITANCE  4.48E-05 ;
END Metal3

END LIBRARY
