* known transconductor two-port
* gate: 5 ohm in series with 100 fF; drain: 1 kohm and 30 fF; gm 20 mS on the 100 fF; 10 fF gate to drain
vp1 gate 0 dc 0 ac 1 portnum 1 z0 50
vp2 drain 0 dc 0 ac 1 portnum 2 z0 50
rin gate inner 5
cin inner 0 100f
gm drain 0 inner 0 20m
rout drain 0 1k
cout drain 0 30f
cgd gate drain 10f
.control
let Rbase = 50
sp lin 3 2.4e9 2.5e9
wrs2p transconductor.s2p
.endc
.end
