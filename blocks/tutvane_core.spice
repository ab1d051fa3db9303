* tutvane_core: the six blocks of the MDLL and the standard cells that take in the logic's controls
.subckt tutvane_core ref_in
+ dac0_n dac1_n dac2_n dac3_n dac4_n dac5_n dac6_n band0_n band1_n band2_n
+ trim0_n trim1_n trim2_n trim3_n bias_en_n inj_en_n cal_n div_rst_n_n gate_en_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 clk_ref clk_div clk_out vdda vddd vss

* Logic interface
* The logic's controls arrive inverted and each passes one inv_1 on the digital supply. That gives
* them real edges at two devices a signal, which keeps the loop inside its 500-device budget.
xinv_dac0 dac0_n vss vss vddd vddd dac0 sky130_fd_sc_hd__inv_1
xinv_dac1 dac1_n vss vss vddd vddd dac1 sky130_fd_sc_hd__inv_1
xinv_dac2 dac2_n vss vss vddd vddd dac2 sky130_fd_sc_hd__inv_1
xinv_dac3 dac3_n vss vss vddd vddd dac3 sky130_fd_sc_hd__inv_1
xinv_dac4 dac4_n vss vss vddd vddd dac4 sky130_fd_sc_hd__inv_1
xinv_dac5 dac5_n vss vss vddd vddd dac5 sky130_fd_sc_hd__inv_1
xinv_dac6 dac6_n vss vss vddd vddd dac6 sky130_fd_sc_hd__inv_1
xinv_band0 band0_n vss vss vddd vddd band0 sky130_fd_sc_hd__inv_1
xinv_band1 band1_n vss vss vddd vddd band1 sky130_fd_sc_hd__inv_1
xinv_band2 band2_n vss vss vddd vddd band2 sky130_fd_sc_hd__inv_1
xinv_trim0 trim0_n vss vss vddd vddd trim0 sky130_fd_sc_hd__inv_1
xinv_trim1 trim1_n vss vss vddd vddd trim1 sky130_fd_sc_hd__inv_1
xinv_trim2 trim2_n vss vss vddd vddd trim2 sky130_fd_sc_hd__inv_1
xinv_trim3 trim3_n vss vss vddd vddd trim3 sky130_fd_sc_hd__inv_1
xinv_bias_en bias_en_n vss vss vddd vddd bias_en sky130_fd_sc_hd__inv_1
xinv_inj_en inj_en_n vss vss vddd vddd inj_en sky130_fd_sc_hd__inv_1
xinv_cal cal_n vss vss vddd vddd cal sky130_fd_sc_hd__inv_1
xinv_div_rst_n div_rst_n_n vss vss vddd vddd div_rst_n sky130_fd_sc_hd__inv_1
xinv_gate_en gate_en_n vss vss vddd vddd gate_en sky130_fd_sc_hd__inv_1

* blocks
xrefbuf ref_in ring sel inj_en cal mux_out tdc_start tdc_stop clk_ref vdda vss refbuf
xline mux_out ring vbn vbp band0 band1 band2 vdda vss line
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 bias_en vbn vbp vtn vtp vdda vss dac
xtdc tdc_start tdc_stop trim0 trim1 trim2 trim3 vtn vtp q0 q1 q2 q3 q4 q5 q6 q7 q8 vdda vss tdc
xdiv8 ring div_rst_n clk_ref sel clk_div vdda vss div8
xcgate mux_out gate_en bias_en clk_out vdda vss cgate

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
