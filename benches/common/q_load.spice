* ============================================================================
*  q_load.spice  Load on each Q output
* ============================================================================
* 10 fF of wire and one flip-flop D input; the flip-flop clock is tied low
* and its reset held off by tie cells.

.subckt q_load Q VDD VSS
XCwire Q VSS cparasitic c=10f
Xtielo clk_off VDD VSS sg13g2_tielo
Xtiehi reset_off VDD VSS sg13g2_tiehi
Xflop  qff clk_off Q reset_off VDD VSS sg13g2_dfrbpq_1
.ends q_load
