* rf_feedback_swing

* two tuned shunt-feedback stages with ideal transconductors
.param gm=16m gds=1.3m rf1=2k rf2=1k gload=2m
.param glg=0.65m gl1=0.7m gl2=0.7m

* Put port 1 at the gate's input resistance at 16 mS (1/2.34 mS), which stands for a lossless input match,
* and port 2 at the load, so S21 is the transducer gain.
vp1 g 0 dc 0 ac 1 portnum 1 z0=427.36
vp2 d2 0 dc 0 ac 1 portnum 2 z0={1/gload}

* stage 1
rlg g 0 {1/glg}
g1 d1 0 g 0 {gm}
rds1 d1 0 {1/gds}
rl1 d1 0 {1/gl1}
rf1 d1 g {rf1}

* stage 2
g2 d2 0 d1 0 {gm}
rds2 d2 0 {1/gds}
rl2 d2 0 {1/gl2}
rf2 d2 d1 {rf2}

* sweep gm over 1.44 times
.control
foreach transconductance 13.333m 16m 19.2m
  alterparam gm=$transconductance
  reset
  sp lin 1 2.45e9 2.45e9
  echo "gm = $transconductance"
  print db(s_2_1) db(s_1_1)
end
.endc
.end
