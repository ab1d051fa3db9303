* line stand-in: four current-integrating stages with a bias-controlled slew
.subckt line in out vbn vbp band0 band1 band2 vdd vss

* Each stage charges its node at a current set by the bias levels and switches when its input
* crosses mid-supply, so its delay is c_stage vdd/2 over that current. A pulse shorter than
* about one stage delay turns back before mid-supply and dies, as in the starved inverters.
.param i_centre=103u c_stage=15f vgate=0.4 vspan=0.3 band_step=1.17 band_centre=5
.param gain=6 knee=0.1 sharp=20

* drive currents
bband band vss v = u(v(band0,vss)-v(vdd,vss)/2) + 2*u(v(band1,vss)-v(vdd,vss)/2)
+ + 4*u(v(band2,vss)-v(vdd,vss)/2)
bdown idown vss v = i_centre * pwr(max(v(vbn,vss)-vgate, 0)/vspan, 2) * pwr(band_step, v(band,vss)-band_centre)
bup iup vss v = i_centre * pwr(max(v(vdd,vbp)-vgate, 0)/vspan, 2) * pwr(band_step, v(band,vss)-band_centre)
rdown idown vss 1meg
rup iup vss 1meg

* input splitter load
cin in vss 5f

* four inverting stages
b1 vss s1 i = stage(v(in,vss), v(s1,vss), v(vdd,vss), v(iup,vss), v(idown,vss))
c1 s1 vss {c_stage}
b2 vss s2 i = stage(v(s1,vss), v(s2,vss), v(vdd,vss), v(iup,vss), v(idown,vss))
c2 s2 vss {c_stage}
b3 vss s3 i = stage(v(s2,vss), v(s3,vss), v(vdd,vss), v(iup,vss), v(idown,vss))
c3 s3 vss {c_stage}
b4 vss s4 i = stage(v(s3,vss), v(s4,vss), v(vdd,vss), v(iup,vss), v(idown,vss))
c4 s4 vss {c_stage}

* output from the complementary side
bout outa vss v = v(vdd,vss) * 0.5 * (1 - tanh(sharp*(v(s4,vss) - v(vdd,vss)/2)))
rout outa out 200

.func pullup(x, supply) {0.5 * (1 - tanh(gain*(x - supply/2)))}
.func stage(x, y, supply, up, down) {up*pullup(x, supply)*tanh(max(supply-y, 0)/knee)
+ - down*(1-pullup(x, supply))*tanh(max(y, 0)/knee)}
.ends line
