# Divider restart on a reference edge

## Cause

While rst_n is low the window is held open, and with injection qualified the multiplexer passes the reference. The line inverts, so the ring sits high while the reference is low, and it falls, not rises, when the reference rises. If the divider had simply counted the first ring rising edge after rst_n as the eighth edge, that edge would have been the one that follows the reference's falling edge, and the ring would have restarted half a reference period away from the rising edge. The release also races that ring edge, because the ring rises about 600 ps after the reference falls and the logic releases rst_n about 400 ps after the same edge.

## Fix

The divider keeps its own restart latch (hold). It is set while rst_n is low and cleared by the first rising edge of ref_sync after rst_n is released. While hold is set, the counter is held in the state that follows the eighth edge (count 111) and sel is forced high. When hold clears, sel falls and the counter starts counting the ring's rising edges from one. The window closes about 240 ps after the reference edge reaches the multiplexer, well before the ring's falling edge that this edge causes (about 600 ps), so the switch back to the ring is made while both inputs are high.

The logic must release rst_n while clk_ref is low, as it does when it releases on a falling edge of clk_ref. In benches/window.sp at tt (schematic) the window closed 240 ps after the restarting reference edge, the ring fell 370 ps after that, and the first window enclosed the next reference edge.
