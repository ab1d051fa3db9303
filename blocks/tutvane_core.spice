* tutvane_core: the six blocks of the MDLL and the standard cells that take in the logic's controls
.subckt tutvane_core ref_in
+ dac0_d dac1_d dac2_d dac3_d dac4_d dac5_d dac6_d band0_d band1_d band2_d
+ trim0_d trim1_d trim2_d trim3_d bias_en_d inj_en_d cal_d div_rst_n_d gate_en_d
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 clk_ref clk_div clk_out vdda vddd vss

* Logic interface. The controls are quasi-static apart from the DAC bits, so a buf_1 on the
* digital supply gives each of them real edges at the lowest device count.
xbuf_dac0 dac0_d vss vss vddd vddd dac0 sky130_fd_sc_hd__buf_1
xbuf_dac1 dac1_d vss vss vddd vddd dac1 sky130_fd_sc_hd__buf_1
xbuf_dac2 dac2_d vss vss vddd vddd dac2 sky130_fd_sc_hd__buf_1
xbuf_dac3 dac3_d vss vss vddd vddd dac3 sky130_fd_sc_hd__buf_1
xbuf_dac4 dac4_d vss vss vddd vddd dac4 sky130_fd_sc_hd__buf_1
xbuf_dac5 dac5_d vss vss vddd vddd dac5 sky130_fd_sc_hd__buf_1
xbuf_dac6 dac6_d vss vss vddd vddd dac6 sky130_fd_sc_hd__buf_1
xbuf_band0 band0_d vss vss vddd vddd band0 sky130_fd_sc_hd__buf_1
xbuf_band1 band1_d vss vss vddd vddd band1 sky130_fd_sc_hd__buf_1
xbuf_band2 band2_d vss vss vddd vddd band2 sky130_fd_sc_hd__buf_1
xbuf_trim0 trim0_d vss vss vddd vddd trim0 sky130_fd_sc_hd__buf_1
xbuf_trim1 trim1_d vss vss vddd vddd trim1 sky130_fd_sc_hd__buf_1
xbuf_trim2 trim2_d vss vss vddd vddd trim2 sky130_fd_sc_hd__buf_1
xbuf_trim3 trim3_d vss vss vddd vddd trim3 sky130_fd_sc_hd__buf_1
xbuf_bias_en bias_en_d vss vss vddd vddd bias_en sky130_fd_sc_hd__buf_1
xbuf_inj_en inj_en_d vss vss vddd vddd inj_en sky130_fd_sc_hd__buf_1
xbuf_cal cal_d vss vss vddd vddd cal sky130_fd_sc_hd__buf_1
xbuf_div_rst_n div_rst_n_d vss vss vddd vddd div_rst_n sky130_fd_sc_hd__buf_1
xbuf_gate_en gate_en_d vss vss vddd vddd gate_en sky130_fd_sc_hd__buf_1

* blocks
xrefbuf ref_in ring sel inj_en cal mux_out tdc_start tdc_stop clk_ref vdda vss refbuf
xline mux_out ring vbn vbp band0 band1 band2 vdda vss line
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 bias_en vbn vbp vtn vtp vdda vss dac
xtdc tdc_start tdc_stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vdda vss tdc
xdiv8 ring div_rst_n clk_ref sel clk_div vdda vss div8
xcgate mux_out gate_en clk_out vdda vss cgate

* wire, long nets between blocks
cw_mux_out mux_out vss 8f
cw_ring ring vss 6f
cw_sel sel vss 3f
cw_tdc_start tdc_start vss 4f
cw_tdc_stop tdc_stop vss 4f
cw_clk_ref clk_ref vss 4f
cw_clk_div clk_div vss 2f
cw_vbn vbn vss 5f
cw_vbp vbp vss 5f
cw_vtn vtn vss 5f
cw_vtp vtp vss 5f
.ends tutvane_core
