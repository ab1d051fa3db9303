* dac stand-in: code to square-law bias levels
.subckt dac d0 d1 d2 d3 d4 d5 d6 en vbn vbp vtn vtp vdd vss

* The line stand-in turns vbn and vbp back into current with the same square law, so
* the stage current is (0.88 + 0.24 code/127) of its band centre and on only while en is high.
.param vgate=0.4 vspan=0.3

bcode code vss v = 1*u(v(d0,vss)-v(vdd,vss)/2) + 2*u(v(d1,vss)-v(vdd,vss)/2)
+ + 4*u(v(d2,vss)-v(vdd,vss)/2) + 8*u(v(d3,vss)-v(vdd,vss)/2) + 16*u(v(d4,vss)-v(vdd,vss)/2)
+ + 32*u(v(d5,vss)-v(vdd,vss)/2) + 64*u(v(d6,vss)-v(vdd,vss)/2)
benable on vss v = u(v(en,vss)-v(vdd,vss)/2)

* bias levels
bn nraw vss v = v(on,vss) * (vgate + vspan*sqrt(0.88 + 0.24*v(code,vss)/127))
bp praw vss v = v(vdd,vss) - v(on,vss) * (vgate + vspan*sqrt(0.88 + 0.24*v(code,vss)/127))

* settling of the mirrors, about 1 ns
rn nraw vbn 10k
cn vbn vss 100f
rp praw vbp 10k
cp vbp vss 100f

* TDC replica
* Levels of the diode pair (nfet 2/0.5, pfet 4/0.5) at tt for I_t = 36.5 uA times the line's
* current ratio, fitted as vgs = a + b sqrt(I_t in uA) between 33 and 40 uA.
btn tnraw vss v = v(on,vss) * (0.6096 + 0.0483*sqrt(36.5*(0.88 + 0.24*v(code,vss)/127)))
btp tpraw vss v = v(vdd,vss) - v(on,vss) * (0.937 + 0.0638*sqrt(36.5*(0.88 + 0.24*v(code,vss)/127)))
rtn tnraw vtn 10k
ctn vtn vss 100f
rtp tpraw vtp 10k
ctp vtp vss 100f
.ends dac
