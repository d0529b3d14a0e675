Grolen 32 x 8 SRAM macro
========================

1. Description
--------------

Grolen is a 256-bit single-port 6T SRAM macro on IHP SG13G2 sg13_lv
devices, organized as 32 words of 8 bits in 16 rows and 16 columns, with a
2:1 column mux in front of each of the eight sense amplifiers. It runs from
one supply of 1.08 to 1.32 V, from -40 to 125 C, at 100 MHz. Inputs are taken
by edge-triggered registers at the rising edge of CLK, and the internal
cycle is self-timed by a replica column, so it does not depend on the clock's
high time.

2. Pins
-------

The macro subcircuit ``grolen`` has the pins below, in this order.

========  =========  ===================================================
Pin       Direction  Function
========  =========  ===================================================
VDD, VSS  supply     1.08 to 1.32 V, one domain
CLK       input      rising edge starts an access
EN        input      access enable, active high, sampled at the CLK edge
WE        input      write when high, read when low
MARGIN    input      static test pin, shortens the sense delay
A4..A0    input      word address (A4..A1 row, A0 even or odd column)
D7..D0    input      write data
Q7..Q0    output     read data, held until the next read
========  =========  ===================================================

3. Operation
------------

3.1 Read
   The rising CLK edge with EN high sets the control's start latch, which
   releases the precharge. The addressed wordline and the replica wordline
   rise together. When the replica bitline falls through its detector, and
   after a delay segment that MARGIN bypasses, SAE fires the latch-type sense
   amplifiers, the wordline closes and the precharge returns. The output
   latch takes the sense amplifier's result, so Q changes only after a read.

3.2 Write
   A write holds the wordline for the replica time plus a fixed extension,
   and the write drivers pull one bitline of the selected column low through
   the NMOS pass gates of the mux. No sense enable is fired.

3.3 EN low
   An edge with EN low starts nothing: the start latch samples EN at the
   edge, so the precharge, the wordlines and the write drivers stay idle and
   Q holds.

4. Electrical characteristics
-----------------------------

The figures below are from schematic simulations with junction areas and
estimated wire loads. Whole-macro figures come from the CI run of ``signoff
run signoff/grolen.toml``, and block figures from the unit benches in
``benches/blocks/`` run through ``signoff sim`` at the corner named.

=================================  ===========================  ===========  ==============================
Parameter                          Value                        Corner       Run
=================================  ===========================  ===========  ==============================
Clock to Q, worst bit and edge     1.31 ns                      tt, 27 C     read bench
Clock to Q, worst bit and edge     2.13 ns                      ss, 125 C    read bench
Bitline differential at SAE        674 mV                       tt, 27 C     read bench
Bitline differential at SAE        494 mV                       sf, 125 C    read bench
Margin-mode share of differential  50.1%                        tt, 27 C     read bench
Wordline to SAE, normal / margin   0.29 / 0.16 ns               tt, 27 C     read bench
Sense-amplifier offset sigma       8.9 mV                       tt           sense_offset bench, 40 samples
Sense-amplifier offset sigma       11.3 mV                      ff           sense_offset bench, 40 samples
Read SNM, mean minus 3 sigma       184 mV                       tt           snm bench, 40 samples
Read SNM, mean minus 3 sigma       116 mV                       fs           snm bench, 40 samples
Supply power, alternating access   228 uW                       tt, 100 MHz  function bench
Standby current                    7.0 uA                       ff, 1.32 V   standby bench
Standby current                    0.08 uA                      tt           standby bench
Cell read current                  39 uA                        tt           array_cell_current
Cell read current                  22 uA                        ss, -40 C    array_cell_current
Bitline capacitance, 16 cells      13.8 fF                      tt           array_precharge
Write, bitline below 0.1 VDD       0.23 ns                      sf, -40 C    array_write
Cell flip after WEN                0.30 ns                      sf, -40 C    array_write
Precharge restore to VDD - 50 mV   0.40 ns                      ss, -40 C    array_precharge
SA resolve, 100 mV input           0.41 ns                      ss, -40 C    sense_resolve
Internal cycle back to precharge   1.91 ns read, 2.96 ns write  ss           sense_control
EN hold after CLK                  0.25 ns                      ss           sense_control
=================================  ===========================  ===========  ==============================

The sense amplifier resolves in 0.41 ns at ss against a stage budget of
0.2 ns. The access time still meets its limit with 2.8 ns to spare. EN is
sampled by a set pulse three inverters long, so it must be held 0.25 ns
after the rising clock edge at ss, longer than the 0.2 ns of the input
registers.

5. Read margin
--------------

A read is decided by the differential that the addressed cell builds on its
bitline pair before SAE, against the sense amplifier's offset. The worst
data pattern holds the opposite value in the other 15 cells of the column,
so their leakage pulls down the bitline that should stay high.

The budget at tt, 1.2 V and 27 C is given below (read and sense_offset
benches, schematic).

===========================================  ======
Term                                         Value
===========================================  ======
Differential at SAE, 15 opposite cells       674 mV
Droop of the other bitline, wordline to SAE  -3 mV
Sense-amplifier offset, 6 sigma              53 mV
Margin left                                  621 mV
===========================================  ======

The droop is already inside the measured differential, and at tt it is a
small rise from wordline coupling rather than a fall. No noise figure is
given yet, because the .noise estimate has not been run.

6. Sources of the figures
-------------------------

Every figure in this datasheet comes from a schematic simulation of the
whole macro or of a block, with junction areas and estimated wire loads, at
the corner named beside it. None comes from the read-margin model or from an
extracted layout yet, because neither is built.
