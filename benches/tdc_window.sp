* tdc_window: TDC count for reference edges inside and outside the select window, refbuf and tdc on transistors, schematic
* defaults, before the header so that --param overrides them
.param it=35u code=8
.include "header.spice"
.include "design.spice"
.option method=trap

* timing
* Every reference period carries one offset of the ring's eighth rising edge from
* the reference edge (negative = ring early). The first measured reference edge is at tref.
.param period=10n ring_period=1.25n edge=100p tref=25n
.param lead=415p trail=225p
.param off1=-900p off2=-600p off3=-300p off4=-100p off5=0 off6=100p off7=300p off8=600p off9=900p
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}

* supplies
Vbuf vddb 0 {vdd}
Vtdc vddt 0 {vdd}
Vlogic vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* logic inputs through standard cells
Vinj cinj 0 {vdd}
Vcal ccal 0 0
Vt0 ct0 0 {bit0}
Vt1 ct1 0 {bit1}
Vt2 ct2 0 {bit2}
Vt3 ct3 0 {bit3}
Xinj cinj 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
Xcal ccal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xt0 ct0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xt1 ct1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xt2 ct2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xt3 ct3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2

* tap bias
Itn vdd vtn {it}
XDn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Itp vtp 0 {it}
XDp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* reference, 100 MHz through 50 ohm, rising edges at 5 ns + k * 10 ns
Vref refsrc 0 pulse(0 {vdd} {5n-edge/2} {edge} {edge} {period/2-edge} {period})
Rref refsrc ref_in 50
Cpad ref_in 0 20f

* emulated ring
* One burst of five ring periods per reference period, the fourth rising edge being
* the eighth of the divider. The sources are in series and idle at 0 V, so the ring
* is low in the gaps where its phase moves from one offset to the next.
Vring1 ring1 0 pulse(0 {vdd} {tref+0*period+off1-3*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 5)
Vring2 ring2 ring1 pulse(0 {vdd} {tref+1*period+off2-3*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 5)
Vring3 ring3 ring2 pulse(0 {vdd} {tref+2*period+off3-3*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 5)
Vring4 ring4 ring3 pulse(0 {vdd} {tref+3*period+off4-3*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 5)
Vring5 ring5 ring4 pulse(0 {vdd} {tref+4*period+off5-3*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 5)
Vring6 ring6 ring5 pulse(0 {vdd} {tref+5*period+off6-3*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 5)
Vring7 ring7 ring6 pulse(0 {vdd} {tref+6*period+off7-3*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 5)
Vring8 ring8 ring7 pulse(0 {vdd} {tref+7*period+off8-3*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 5)
Vring9 ringsrc ring8 pulse(0 {vdd} {tref+8*period+off9-3*ring_period-edge/2} {edge} {edge} {ring_period/2-edge} {ring_period} 5)
Rring ringsrc ring 50

* emulated window
* sel rises 210 ps after the ring's falling edge before the eighth rising edge
* and falls 225 ps after that edge, as div8 places it at tt.
Vsel1 sel1 0 pulse(0 {vdd} {tref+0*period+off1-lead-edge/2} {edge} {edge} {lead+trail-edge} {period} 1)
Vsel2 sel2 sel1 pulse(0 {vdd} {tref+1*period+off2-lead-edge/2} {edge} {edge} {lead+trail-edge} {period} 1)
Vsel3 sel3 sel2 pulse(0 {vdd} {tref+2*period+off3-lead-edge/2} {edge} {edge} {lead+trail-edge} {period} 1)
Vsel4 sel4 sel3 pulse(0 {vdd} {tref+3*period+off4-lead-edge/2} {edge} {edge} {lead+trail-edge} {period} 1)
Vsel5 sel5 sel4 pulse(0 {vdd} {tref+4*period+off5-lead-edge/2} {edge} {edge} {lead+trail-edge} {period} 1)
Vsel6 sel6 sel5 pulse(0 {vdd} {tref+5*period+off6-lead-edge/2} {edge} {edge} {lead+trail-edge} {period} 1)
Vsel7 sel7 sel6 pulse(0 {vdd} {tref+6*period+off7-lead-edge/2} {edge} {edge} {lead+trail-edge} {period} 1)
Vsel8 sel8 sel7 pulse(0 {vdd} {tref+7*period+off8-lead-edge/2} {edge} {edge} {lead+trail-edge} {period} 1)
Vsel9 selsrc sel8 pulse(0 {vdd} {tref+8*period+off9-lead-edge/2} {edge} {edge} {lead+trail-edge} {period} 1)
Rsel selsrc sel 50

* blocks
Xrefbuf ref_in ring sel inj_en cal mux_out tdc_start tdc_stop clk_ref vddb 0 refbuf
Xtdc tdc_start tdc_stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vddt 0 tdc

* next-stage loads
Cmux mux_out 0 30f
Cclk_ref clk_ref 0 5f
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f

.csparam tref={tref}
.csparam period={period}

.control
tran 2p 112n 0 10p
let half = v(half)[0]

* read 3 ns after the stop
echo "results"
let k = 0
let previous = 9
let monotonic = 1
foreach name early_900 early_600 early_300 early_100 aligned late_100 late_300 late_600 late_900
  let from = tref + k * period - 2n
  meas tran t_stop when v(tdc_stop)=half rise=1 td=$&from
  meas tran t_start when v(tdc_start)=half rise=1 td=$&from
  let t_read = t_stop + 3n
  let count = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(q$bit) at=$&t_read
    let count = count + (level gt half)
  end
  meas tran window find v(q8) at=$&t_read
  let window_bit = window gt half
  let lead_ps = (t_stop - t_start) * 1e12
  if count gt previous
    let monotonic = 0
  end
  let previous = count
  echo "start_lead_ps_$name = $&lead_ps"
  echo "count_ring_$name = $&count"
  echo "q8_ring_$name = $&window_bit"
  let k = k + 1
end
echo "monotonic = $&monotonic"

wrdata tdc_window.txt v(ring) v(sel) v(xrefbuf.ref) v(xrefbuf.clear_b) v(mux_out) v(tdc_start) v(tdc_stop) v(q0) v(q4) v(q7) v(q8)
.endc
.end
