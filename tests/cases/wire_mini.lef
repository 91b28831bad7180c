# wire_mini.lef -- a small tech LEF for tests/kit-wire.test (written for the test).
LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;                     # Met1 1
  # SPACING 0.10 ;                 # commented out: must be ignored
  SPACINGTABLE
     PARALLELRUNLENGTH 0 1.5
     WIDTH 0 0.17 0.20
     WIDTH 3 0.28 0.30 ;
END met1

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.15 ;
  SPACING 0.16 ;
  SPACING 0.30 RANGE 3.001 100 ;
  EDGECAPACITANCE 37.759E-6 ;
END met2

LAYER met3
  TYPE ROUTING ;
  SPACING 0.3 ;
END met3
