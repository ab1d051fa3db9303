# DAC steering out of headroom at ss_cold

## Cause

The first DAC steered each bit with a PMOS pair whose reference gate sat on ngate (about 0.6 V). The tail of every pair then sat one PMOS gate-source voltage above ngate, close to the 1.71 V supply at ss_cold, and the L = 2 um sources above the tails left saturation. The top current fell by about 10 %, and band 7 at code 127 gave 799 MHz at ss_cold with the ring closed through refbuf (ring_speed deck, ss_cold, schematic).

## Fix

Every bit is now an NMOS sink of L = 2 um units mirrored from its own reference diode, with a series NMOS switch driven by the bit into the vbp diode. The tails sit a switch drop below vbp (about 0.8 V at ss_cold), far above the sinks' saturation voltage, and no steering reference is needed. The floor is a sink of the same units, and a PMOS copy of vbp feeds the vbn diode. With the same line the ring now reaches 885 MHz at band 7, code 127 (ring_speed deck, ss_cold, schematic). The DAC current rises by 2.2 uA from code 63 to code 64 against a mean step of 2.8 uA (dac_bias deck, tt), so the carry stays monotonic.
