* tdc_offset front end: the core's calibration path into the TDC
* calibration path of the core
* One reference edge reaches the start through refbuf's replica of the multiplexer and its start
* latch, and the stop through its copy of that path, both from the buffered node ref. Two refbufs
* in calibration take the two paths here, each from its own reference source, so that the skew
* between them can be set. Every skew is taken between the two ref nodes, which the core shares,
* so the two input buffers drop out and zero skew is the core's own conversion.
Vcal cal 0 {vdd}
Vinj inj_en 0 0
Rstart start_src ref_start 50
Rstop stop_src ref_stop 50
Xrefa ref_start 0 0 inj_en cal mux_a start stop_a clk_a vdda 0 refbuf
Xrefb ref_stop 0 0 inj_en cal mux_b start_b stop clk_b vdda 0 refbuf
Cmux_a mux_a 0 30f   $ line input and clock gate
Cmux_b mux_b 0 30f
Cclk_a clk_a 0 4f   $ logic clock input and wire
Cclk_b clk_b 0 4f
XLsn 0 start_b 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ as the TDC's start input
XLsp vdda start_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XLtn 0 stop_a 0 0 sky130_fd_pr__nfet_01v8 w=2.73 l=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04 nf=1 $ as the TDC's stop input
XLtp vdda stop_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
Cstart_b start_b 0 4f   $ wire
Cstop_a stop_a 0 4f

* The start latch powers up either way, and in the core the first reference period clears it.
.ic v(xrefa.start_b)={vdd}

* tap bias from the DAC's replica at the corner's lock code
Vbias bias_en 0 {vdd}
Vd0 d0 0 {bit(code, 0)}
Vd1 d1 0 {bit(code, 1)}
Vd2 d2 0 {bit(code, 2)}
Vd3 d3 0 {bit(code, 3)}
Vd4 d4 0 {bit(code, 4)}
Vd5 d5 0 {bit(code, 5)}
Vd6 d6 0 {bit(code, 6)}
Xdac d0 d1 d2 d3 d4 d5 d6 bias_en vbn vbp vtn vtp vdda 0 dac
Cvbn vbn 0 60f   $ line starve gates
Cvbp vbp 0 120f
Cvtn vtn 0 5f   $ wire
Cvtp vtp 0 5f
