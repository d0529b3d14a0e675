* ============================================================================
*  output_latch.spice  read data latch and Q driver
* ============================================================================

.subckt output_latch SO SOB Q VDD VSS

* ----------------------------------------------------------------------------
*  NOR latch
* ----------------------------------------------------------------------------
* SO pulls Y low and SOB pulls X low. A pulse that agrees with the stored
* value only reinforces the low node, so Q does not move.
XMYN1  Y    SO   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ set path, 2x unit into 5 fF of Y
XMYN2  Y    X    VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ holds Y low, unit
XMYP1  Y    SO   YS   VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair for the clear path, 2x of a 1.5 ratio
XMYP2  YS   X    VDD  VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair
XMXN1  X    SOB  VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ clear path, 2x unit into 2.7 fF of X
XMXN2  X    Y    VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ holds X low, unit
XMXP1  X    SOB  XS   VDD  sg13_lv_pmos  w=0.9u   l=0.13u  $ series pair, X rise is off the timed path
XMXP2  XS   Y    VDD  VDD  sg13_lv_pmos  w=0.9u   l=0.13u  $ series pair

* ----------------------------------------------------------------------------
*  Q driver
* ----------------------------------------------------------------------------
* Load is 10 fF of wire plus one kit flip-flop D input, about 12 fF.
XMQP   Q    Y    VDD  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  $ FO 3.3 into 12 fF (tables/inverter_delay.txt)
XMQN   Q    Y    VSS  VSS  sg13_lv_nmos  w=1.0u   l=0.13u  $ FO 3.3 into 12 fF

.ends output_latch
