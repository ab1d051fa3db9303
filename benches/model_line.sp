* model_line: ring frequency at a list of bands and codes
* defaults, before the header so that --param overrides them
* A job is band * 1000 + code. Its expected frequency sets the span and the step, and an
* expectation of 0 takes the job before it times survey_growth, for a survey band by band upwards.
.param jobs=8 first_mhz=300 survey_growth=1.08
.param job0=64 job1=1064 job2=2064 job3=3064 job4=4064 job5=5064 job6=6064 job7=7064
.param job8=0 job9=0 job10=0 job11=0
.param expect0=0 expect1=0 expect2=0 expect3=0 expect4=0 expect5=0 expect6=0 expect7=0
.param expect8=0 expect9=0 expect10=0 expect11=0
.include "header.spice"
.include "design.spice"

* The ring's period moves by up to 2 % with the time step at the default reltol, against 0.15 % a
* DAC code, and settles to 0.01 % at 1e-4, where 25 steps a period are enough.
.option method=trap reltol=1e-4

Vline vddl 0 {vdd}
Vdac vdda 0 {vdd}
Vbuf vddb 0 {vdd}
Vlogic vdd 0 {vdd}

* band and code inputs through standard cells
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Ven cen 0 {vdd}
Xk0 k0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xk1 k1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xk2 k2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xb0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xb1 c1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xb2 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xb3 c3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xb4 c4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xb5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xb6 c6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xbe cen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* reference held low, injection and calibration off
Vref refsrc 0 0
Rref refsrc ref_in 50

Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Xline mux_out ring vbn vbp band0 band1 band2 vddl 0 line
Xrefbuf ref_in ring 0 0 0 mux_out tdc_start tdc_stop clk_ref vddb 0 refbuf
Xdiv8 ring vdd clk_ref window clk_div vdd 0 div8
Xcgate mux_out 0 vdd clk_out vdd 0 cgate

* the TDC's replica bias and inputs, and the logic's clocks
Cw_vtn vtn 0 30f
Cw_vtp vtp 0 30f
Cw_mux mux_out 0 8f
Cw_ring ring 0 6f
Cw_window window 0 3f
Cw_start tdc_start 0 4f
Cw_stop tdc_stop 0 4f
Cw_clk_ref clk_ref 0 4f
Cw_clk_div clk_div 0 2f
Cout clk_out 0 250f

.ic v(mux_out)=0

* the job list for the control block
.csparam job_count={jobs}
.csparam first_mhz={first_mhz}
.csparam survey_growth={survey_growth}
.csparam job_0={job0}
.csparam expect_0={expect0}
.csparam job_1={job1}
.csparam expect_1={expect1}
.csparam job_2={job2}
.csparam expect_2={expect2}
.csparam job_3={job3}
.csparam expect_3={expect3}
.csparam job_4={job4}
.csparam expect_4={expect4}
.csparam job_5={job5}
.csparam expect_5={expect5}
.csparam job_6={job6}
.csparam expect_6={expect6}
.csparam job_7={job7}
.csparam expect_7={expect7}
.csparam job_8={job8}
.csparam expect_8={expect8}
.csparam job_9={job9}
.csparam expect_9={expect9}
.csparam job_10={job10}
.csparam expect_10={expect10}
.csparam job_11={job11}
.csparam expect_11={expect11}

.control
let f_before = first_mhz
let j = 0
while j < job_count
  set name = job_$&j
  let job = $name
  set name = expect_$&j
  let expected = $name
  let b = floor(job / 1000)
  let code = job - 1000 * b
  if j > 0 & expected < 1
    let expected = f_before * survey_growth
  end
  if j = 0 & expected < 1
    let expected = first_mhz
  end
  let level0 = (b - 2 * floor(b / 2)) * 1.8
  let level1 = (floor(b / 2) - 2 * floor(b / 4)) * 1.8
  let level2 = floor(b / 4) * 1.8
  alter vk0 dc=$&level0
  alter vk1 dc=$&level1
  alter vk2 dc=$&level2
  let rest = code
  let bit = 0
  while bit < 7
    let level = (rest - 2 * floor(rest / 2)) * 1.8
    let rest = floor(rest / 2)
    set source = vc$&bit
    alter $source dc=$&level
    let bit = bit + 1
  end

  * The ring's fourth rising edge comes about four periods after the start, and the two periods
  * before it are measured. An expectation more than about 10 % above the true frequency cuts the
  * span short, and the measurement then fails with an error rather than keep a stale value.
  let span = 4.5e-6 / expected
  let step = 40e-9 / expected
  set last = $curplot
  tran $&step $&span 0 $&step
  meas tran t_first when v(ring)=0.9 rise=2
  meas tran t_last when v(ring)=0.9 rise=4
  let f_now = 2e-6 / (t_last - t_first)
  echo "band $&b code $&code: f_mhz = $&f_now"
  set f_value = $&f_now
  setplot $last
  let f_before = $f_value
  let j = j + 1
end
.endc
.end
