* cgate stand-in: synchronised enable, gate while the clock is low, driver into the load
.subckt cgate clk en bias_en out vdd vss
* bias_en is left open: the stand-in has no ring to stop
.param sharp=20
.func high(x, supply) {0.5 * (1 + tanh(sharp*(x - supply/2)))}

* two flops on the rising edge, then a third on the falling edge so the gate only moves while clk is low
abridge [clk en] [clkd end] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=20p fall_delay=20p)
async1 end clkd NULL NULL first NULL flop
async2 first clkd NULL NULL second NULL flop
aclkn clkd clkn inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
agate second clkn NULL NULL gated NULL flop
abridge_out [gated] [gateda] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

* gate and driver, about 80 ps
band anda vss v = v(vdd,vss) * v(gateda,vss) * high(v(clk,vss), v(vdd,vss))
rand anda andb 1k
cand andb vss 60f
bdrive drivea vss v = v(vdd,vss) * high(v(andb,vss), v(vdd,vss))
rdrive drivea out 50
cin clk vss 5f
.ends cgate
