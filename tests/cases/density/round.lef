# round-number limits for the density tests

LAYER mcon
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.5 ; # mA at Tj = 90oC
END mcon

LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 1.0 ; # mA at Tj = 90oC
END met1

LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.25 ; # mA at Tj = 90oC
END via

LAYER met2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 1.0 ; # mA at Tj = 90oC
END met2

LAYER via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.5 ; # mA at Tj = 90oC
END via2

LAYER met3
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.0 ; # mA at Tj = 90oC
END met3

LAYER via3
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.5 ; # mA at Tj = 90oC
END via3

LAYER met4
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.0 ; # mA at Tj = 90oC
END met4

LAYER via4
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 2.0 ; # mA at Tj = 90oC
END via4

LAYER met5
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 4.0 ; # mA at Tj = 90oC
END met5
