* div8 stand-in: counter on the ring, select window, restart on a reference edge
.subckt div8 clk rst_n ref_sync sel clk_div vdd vss

abridge [clk rst_n ref_sync] [ring run refd] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
areset run hold inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=10p fall_delay=10p)

* After a restart the counter takes its 8th edge from the reference, because with the
* window open the multiplexer holds the line and the ring itself shows no rising edge there.
* The reference path lets go 20 ps late, so the clock does not dip as the ring takes over.
arestart zero refd hold NULL restart NULL flop
azero zero low
.model low d_pulldown
arun restart running inverter
aring_path [ring running] ring_path and2
aref_path [refd restart] ref_path hand_over
.model hand_over d_and(rise_delay=1p fall_delay=20p)
aclock [ring_path ref_path] counted or2
.model or2 d_or(rise_delay=1p fall_delay=1p)

* three-bit counter, held at 7 while rst_n is low
ac0 count0n counted hold NULL count0 count0n flop
ac1 next1 counted hold NULL count1 count1n flop
ac2 next2 counted hold NULL count2 count2n flop
ax1 [count1 count0] next1 xor
.model xor d_xor(rise_delay=1p fall_delay=1p)
acarry [count1 count0] carry and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
ax2 [count2 carry] next2 xor
aseven [count2 count1 count0] seven and3
.model and3 d_and(rise_delay=1p fall_delay=1p)

* window: opens 300 ps after the falling edge before the 8th rising edge, closes 325 ps after it
aringn ring ringn inverter
afall seven ringn hold NULL armed NULL flop
aopen armed opening open_delay
.model open_delay d_buffer(rise_delay=290p fall_delay=290p)
aclose seven closing close_delay
.model close_delay d_buffer(rise_delay=1p fall_delay=315p)
awindow [opening closing] window and2

abridge_out [window count2] [sela clk_diva] bridge_out
rsel sela sel 100
rclk_div clk_diva clk_div 100
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends div8
