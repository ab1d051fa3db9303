* tdc_offset front end: the TDC alone
* TDC alone, its ports driven through buf_4 and the taps biased at a set current
Rstart start_src start_a 50
Rstop stop_src stop_a 50
Xbstart start_a 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Xbstop stop_a 0 0 vdd vdd stop sky130_fd_sc_hd__buf_4
Itn vdda vtn {it}
XDn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XMtn of the DAC
Itp vtp 0 {it}
XDp vtp vtp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XMtp
Cvtn vtn 0 2f
Cvtp vtp 0 2f
