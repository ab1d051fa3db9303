* Ring through refbuf with injection off, free-running frequency at one band and code, schematic
.include "header.spice"
.include "design.spice"
.option method=trap

* band and code come in as parameters (run.py --param)
.param b0={floor(band/1)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}
.param c0={floor(code/1)-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)-2*floor(code/8)}
.param c3={floor(code/8)-2*floor(code/16)} c4={floor(code/16)-2*floor(code/32)} c5={floor(code/32)-2*floor(code/64)}
.param c6={floor(code/64)}

* supplies
Vbuf vddb 0 {vdd}
Vdiv vddv 0 {vdd}
Vline vddl 0 {vdd}
Vdac vdda 0 {vdd}
Vlogic vdd 0 {vdd}

* static inputs through standard cells
Vk0 k0 0 {b0*vdd}
Vk1 k1 0 {b1*vdd}
Vk2 k2 0 {b2*vdd}
Vc0 cc0 0 {c0*vdd}
Vc1 cc1 0 {c1*vdd}
Vc2 cc2 0 {c2*vdd}
Vc3 cc3 0 {c3*vdd}
Vc4 cc4 0 {c4*vdd}
Vc5 cc5 0 {c5*vdd}
Vc6 cc6 0 {c6*vdd}
Ven cen 0 {vdd}
Vinj cinj 0 0
Vcal ccal 0 0
Vrst crst 0 {vdd}
Xk0 k0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
Xk1 k1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
Xk2 k2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
Xd0 cc0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xd1 cc1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xd2 cc2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xd3 cc3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xd4 cc4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xd5 cc5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xd6 cc6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xen cen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xinj cinj 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
Xcal ccal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xrst crst 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* reference, held low
Vref refsrc 0 0
Rref refsrc ref_in 50

Xdac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdda 0 dac
Xline mux_out ring vbn vbp band0 band1 band2 vddl 0 line
Xrefbuf ref_in ring sel inj_en cal mux_out tdc_start tdc_stop clk_ref vddb 0 refbuf
Xdiv8 ring rst_n clk_ref sel clk_div vddv 0 div8

* loads
Cgate mux_out 0 8f
Cstart tdc_start 0 10f
Cstop tdc_stop 0 10f
Cclk_ref clk_ref 0 5f
Cclk_div clk_div 0 5f

.ic v(mux_out)=0
.tran 5p 40n

.control
run
meas tran t1 when v(ring)=0.9 rise=20
meas tran t2 when v(ring)=0.9 rise=30
let f_mhz = 10 / (t2 - t1) / 1e6
print f_mhz
meas tran i_line avg i(vline) from=t1 to=t2
meas tran i_buf avg i(vbuf) from=t1 to=t2
meas tran i_div avg i(vdiv) from=t1 to=t2
.endc
.end
