# Test case for tests/test_techlef.py: Metal1 gives no RESISTANCE RPERSQ, so the reader must fail.
VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE		ROUTING ;
  DIRECTION	HORIZONTAL ;
  WIDTH		0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00
  WIDTH 0.00        0.18    0.18
  WIDTH 0.30        0.18    0.22 ;
  CAPACITANCE  CPERSQDIST 3.49E-05 ;
  EDGECAPACITANCE  3.16E-05 ;
END Metal1

END LIBRARY
