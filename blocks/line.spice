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
XMa1ns a1n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1   $ starve, 13x a unit of the DAC diode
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
* Stages 1 to 3 carry the band capacitors and stage 4 none, so the ring output keeps sharp edges in
* every band. A PMOS to vdd switches each capacitor in while its band bit is low, so band 7 leaves
* every capacitor floating. Switches take about 1 um per 15 fF, which keeps their RC near 30 ps and
* their junctions small on the floating plates of band 7.
* Binary steps alone make the ratio between adjacent bands grow toward band 7. Two more capacitors
* hang behind a switch in series with a band2 switch: one on stage 2 is in only for bands 0 and 1
* (band1 and band2 low), one on stage 3 only for bands 0 and 2 (band0 and band2 low).

* capacitors on stage 1
XCa1_0 a1 a1_0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25   $ 11.5 fF
XMa1_0 a1_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1
XCa1_1 a1 a1_1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31   $ 24 fF
XMa1_1 a1_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1
XCa1_2 a1 a1_2 sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95   $ 52 fF
XMa1_2 a1_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1
XCb1_0 b1 b1_0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
XMb1_0 b1_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1
XCb1_1 b1 b1_1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31
XMb1_1 b1_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1
XCb1_2 b1 b1_2 sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
XMb1_2 b1_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1

* capacitors on stage 2
XCa2_0 a2 a2_0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
XMa2_0 a2_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1
XCa2_1 a2 a2_1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31
XMa2_1 a2_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1
XCa2_2 a2 a2_2 sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
XMa2_2 a2_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1   $ also carries the 38 fF behind it
XCa2_12 a2 a2_12 sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21   $ 38 fF, bands 0 and 1
XMa2_12 a2_12 band1 a2_2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
XCb2_0 b2 b2_0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
XMb2_0 b2_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1
XCb2_1 b2 b2_1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31
XMb2_1 b2_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1
XCb2_2 b2 b2_2 sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
XMb2_2 b2_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XCb2_12 b2 b2_12 sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21
XMb2_12 b2_12 band1 b2_2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1

* capacitors on stage 3
XCa3_0 a3 a3_0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
XMa3_0 a3_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1
XCa3_1 a3 a3_1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31
XMa3_1 a3_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1
XCa3_2 a3 a3_2 sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
XMa3_2 a3_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 nf=1   $ also carries the 26 fF behind it
XCa3_02 a3 a3_02 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46   $ 26 fF, bands 0 and 2
XMa3_02 a3_02 band0 a3_2 vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 nf=1
XCb3_0 b3 b3_0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
XMb3_0 b3_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1
XCb3_1 b3 b3_1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31
XMb3_1 b3_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1
XCb3_2 b3 b3_2 sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
XMb3_2 b3_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 nf=1
XCb3_02 b3 b3_02 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XMb3_02 b3_02 band0 b3_2 vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 nf=1
.ends line
