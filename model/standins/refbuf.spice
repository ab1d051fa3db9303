* refbuf stand-in: reference buffer, qualified injection multiplexer, latched TDC start
.subckt refbuf ref_in ring sel inj_en cal mux_out tdc_start tdc_stop clk_ref vdd vss
.param sharp=20

* Every signal path is a sigmoid into an RC, so edge times stay continuous in the solver.
* The select logic is XSPICE because it only changes while ref and ring agree.
.func high(x, supply) {0.5 * (1 + tanh(sharp*(x - supply/2)))}

* reference buffer, about 20 ps
bref refa vss v = v(vdd,vss) * high(v(ref_in,vss), v(vdd,vss))
rref refa refb 1k
cref refb vss 30f
bclk clka vss v = v(vdd,vss) * high(v(refb,vss), v(vdd,vss))
rclk clka clk_ref 200

* ring input, matched to the reference buffer
bring ringa vss v = v(vdd,vss) * high(v(ring,vss), v(vdd,vss))
rring ringa ringb 1k
cring ringb vss 30f

* qualification: the reference must be low as the window opens
abridge [sel refb inj_en] [seld refd injd] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
areflow refd reflow inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
aqualify reflow seld NULL NULL qualified NULL flop
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=5p fall_delay=5p)
aseldelay seld sellate late
.model late d_buffer(rise_delay=20p fall_delay=1p)
ainject [sellate qualified injd] inject gate3
.model gate3 d_and(rise_delay=1p fall_delay=1p)
abridge_out [inject] [injecta] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

* multiplexer, about 50 ps from either input
bmux muxa vss v = v(vdd,vss) * (v(injecta,vss)*high(v(refb,vss), v(vdd,vss))
+ + (1 - v(injecta,vss))*high(v(ringb,vss), v(vdd,vss)))
rmux muxa muxb 1k
cmux muxb vss 40f
bmuxout muxc vss v = v(vdd,vss) * high(v(muxb,vss), v(vdd,vss))
rmuxout muxc mux_out 100

* start latch: set by the ring while the window is open, cleared on the reference's falling edge
rslow refb refslow 1k
cslow refslow vss 150f
bclear vss latch i = -10m * v(latch,vss) * high(v(refslow,vss), v(vdd,vss))
+ * (1 - high(v(refb,vss), v(vdd,vss)))
bset vss latch i = 10m * (v(vdd,vss) - v(latch,vss)) * high(v(ringb,vss), v(vdd,vss))
+ * high(v(sel,vss), v(vdd,vss))
bhold vss latch i = 0.1m * (v(vdd,vss) * high(v(latch,vss), v(vdd,vss)) - v(latch,vss))
clatch latch vss 10f

* TDC outputs, matched to the multiplexer; cal takes both from the same reference edge
bstart starta vss v = v(vdd,vss) * (high(v(cal,vss), v(vdd,vss))*high(v(refb,vss), v(vdd,vss))
+ + (1 - high(v(cal,vss), v(vdd,vss)))*high(v(latch,vss), v(vdd,vss)))
rstart starta startb 1k
cstart startb vss 40f
bstartout startc vss v = v(vdd,vss) * high(v(startb,vss), v(vdd,vss))
rstartout startc tdc_start 100
bstop stopa vss v = v(vdd,vss) * high(v(refb,vss), v(vdd,vss))
rstop stopa stopb 1k
cstop stopb vss 40f
bstopout stopc vss v = v(vdd,vss) * high(v(stopb,vss), v(vdd,vss))
rstopout stopc tdc_stop 100
.ends refbuf
