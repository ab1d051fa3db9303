* Tutvane delay line, four pseudo-differential current-starved stages
.subckt line in out vbn vbp band0 band1 band2 vdd vss

* input splitter
XMsn b0 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ inverter, side b
XMsp b0 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMtn a0 vdd in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ always-on pass gate, side a, matches the inverter's delay
XMtp a0 vss in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Ca0 a0 vss 2f   $ wire
Cb0 b0 vss 2f   $ wire

* stage 1
* The cross-coupled pair takes its current through the starve devices of the side it drives,
* so it can never outrun the starved edge.
XMa1ps a1p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1   $ starve, twice the NMOS width for equal current at equal bias
XMa1p a1 a0 a1p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1   $ driver, wide against the fixed wire and switch load
XMa1n a1 a0 a1n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMa1ns a1n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1   $ starve, 13x the DAC diode
XMb1ps b1p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMb1p b1 b0 b1p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMb1n b1 b0 b1n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMb1ns b1n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMxa1p b1 a1 b1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1   $ cross-coupling, small beside the driver
XMxa1n b1 a1 b1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxb1p a1 b1 a1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxb1n a1 b1 a1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Ca1 a1 vss 2f   $ wire
Cb1 b1 vss 2f   $ wire

* stage 2
XMa2ps a2p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMa2p a2 a1 a2p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMa2n a2 a1 a2n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMa2ns a2n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMb2ps b2p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMb2p b2 b1 b2p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMb2n b2 b1 b2n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMb2ns b2n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMxa2p b2 a2 b2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxa2n b2 a2 b2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxb2p a2 b2 a2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxb2n a2 b2 a2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Ca2 a2 vss 2f   $ wire
Cb2 b2 vss 2f   $ wire

* stage 3
XMa3ps a3p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMa3p a3 a2 a3p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMa3n a3 a2 a3n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMa3ns a3n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMb3ps b3p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMb3p b3 b2 b3p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMb3n b3 b2 b3n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMb3ns b3n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMxa3p b3 a3 b3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxa3n b3 a3 b3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxb3p a3 b3 a3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxb3n a3 b3 a3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Ca3 a3 vss 2f   $ wire
Cb3 b3 vss 2f   $ wire

* stage 4
XMa4ps a4p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMa4p a4 a3 a4p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMa4n a4 a3 a4n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMa4ns a4n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMb4ps b4p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMb4p out b3 b4p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XMb4n out b3 b4n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMb4ns b4n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMxa4p out a4 b4p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxa4n out a4 b4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxb4p a4 out a4p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxb4n a4 out a4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Ca4 a4 vss 2f   $ wire
Cb4 out vss 2f   $ wire

* output
* out is side b's last node itself, which saves a buffer delay.
XMdp dummy a4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1   $ stands in for the multiplexer's ring input
XMdn dummy a4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* band capacitors
* A PMOS to vdd switches each capacitor in while its band bit is low, so band 7 leaves every
* capacitor floating. Switch width follows the capacitor to keep the same RC on every bit.
XCa1_0 a1 a1_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ unit, 10 fF
XMa1_0 a1_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCa1_1 a1 a1_1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.6   $ 21 fF
XMa1_1 a1_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XCa1_2 a1 a1_2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55   $ 44 fF
XMa1_2 a1_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCb1_0 b1 b1_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMb1_0 b1_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCb1_1 b1 b1_1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.6
XMb1_1 b1_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XCb1_2 b1 b1_2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XMb1_2 b1_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCa2_0 a2 a2_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMa2_0 a2_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCa2_1 a2 a2_1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.6
XMa2_1 a2_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XCa2_2 a2 a2_2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XMa2_2 a2_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCb2_0 b2 b2_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMb2_0 b2_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCb2_1 b2 b2_1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.6
XMb2_1 b2_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XCb2_2 b2 b2_2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XMb2_2 b2_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCa3_0 a3 a3_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMa3_0 a3_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCa3_1 a3 a3_1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.6
XMa3_1 a3_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XCa3_2 a3 a3_2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XMa3_2 a3_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCb3_0 b3 b3_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMb3_0 b3_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCb3_1 b3 b3_1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.6
XMb3_1 b3_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XCb3_2 b3 b3_2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XMb3_2 b3_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCa4_0 a4 a4_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMa4_0 a4_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCa4_1 a4 a4_1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.6
XMa4_1 a4_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XCa4_2 a4 a4_2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XMa4_2 a4_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCb4_0 out b4_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMb4_0 b4_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCb4_1 out b4_1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.6
XMb4_1 b4_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XCb4_2 out b4_2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XMb4_2 b4_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends line
