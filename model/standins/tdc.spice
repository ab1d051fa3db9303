* tdc stand-in: eight thresholds 100 ps apart, the fifth at zero error, read at the stop edge
.subckt tdc start stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss
.param sharp=20 tap=100p trim_step=6p

* Two ramps run from the start and stop edges at 1 V/ns, so their difference is the time
* error. It is held 0.6 to 0.8 ns after the stop edge, where the real taps have settled,
* and a start up to 400 ps after the stop still counts, as it does through the stop replica.
.func high(x, supply) {0.5 * (1 + tanh(sharp*(x - supply/2)))}
.func decide(x) {0.5 * (1 + tanh(500*x))}

* time ramps, reset while their edge is low
bstart vss ramp_start i = 1m * high(v(start,vss), v(vdd,vss)) - 10m * (1 - high(v(start,vss), v(vdd,vss))) * v(ramp_start,vss)
cstart ramp_start vss 1p
bstop vss ramp_stop i = 1m * high(v(stop,vss), v(vdd,vss)) - 10m * (1 - high(v(stop,vss), v(vdd,vss))) * v(ramp_stop,vss)
cstop ramp_stop vss 1p

* sample and hold of the error in ns
btrack vss error i = 1m * (v(ramp_start,vss) - v(ramp_stop,vss) - v(error,vss))
+ * (0.5 * (tanh(50*(v(ramp_stop,vss) - 0.6)) - tanh(50*(v(ramp_stop,vss) - 0.8))))
+ * high(v(stop,vss), v(vdd,vss))
cerror error vss 10f
rerror error vss 1g

* trim moves the centre threshold and the taps after it
btrim trim vss v = (u(v(trim0,vss)-v(vdd,vss)/2) + 2*u(v(trim1,vss)-v(vdd,vss)/2)
+ + 4*u(v(trim2,vss)-v(vdd,vss)/2) + 8*u(v(trim3,vss)-v(vdd,vss)/2) - 8) * trim_step * 1e9

* flops: qk is set when the error exceeds (k - 4) taps
bq0 qa0 vss v = v(vdd,vss) * decide(v(error,vss) + 4*tap*1e9)
bq1 qa1 vss v = v(vdd,vss) * decide(v(error,vss) + 3*tap*1e9)
bq2 qa2 vss v = v(vdd,vss) * decide(v(error,vss) + 2*tap*1e9)
bq3 qa3 vss v = v(vdd,vss) * decide(v(error,vss) + tap*1e9)
bq4 qa4 vss v = v(vdd,vss) * decide(v(error,vss) - v(trim,vss))
bq5 qa5 vss v = v(vdd,vss) * decide(v(error,vss) - tap*1e9 - v(trim,vss))
bq6 qa6 vss v = v(vdd,vss) * decide(v(error,vss) - 2*tap*1e9 - v(trim,vss))
bq7 qa7 vss v = v(vdd,vss) * decide(v(error,vss) - 3*tap*1e9 - v(trim,vss))
bq8 qa8 vss v = v(vdd,vss) * decide(v(error,vss))
rq0 qa0 q0 200
rq1 qa1 q1 200
rq2 qa2 q2 200
rq3 qa3 q3 200
rq4 qa4 q4 200
rq5 qa5 q5 200
rq6 qa6 q6 200
rq7 qa7 q7 200
rq8 qa8 q8 200

* bias inputs load only
rvtn vtn vss 1g
rvtp vtp vss 1g
.ends tdc
