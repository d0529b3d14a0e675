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

==========  =========  ======================================================
Pin         Direction  Function
==========  =========  ======================================================
VDD, VSS    supply     1.08 to 1.32 V, one domain
CLK         input      rising edge starts an access
EN          input      access enable, active high, sampled at the CLK edge
WE          input      write when high, read when low
MARGIN      input      static test pin, shortens the sense delay
A4..A0      input      word address (A4..A1 row, A0 even or odd column)
D7..D0      input      write data
Q7..Q0      output     read data, held until the next read
==========  =========  ======================================================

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

CHARACTERISTICS_TABLE

5. Read margin
--------------

READ_MARGIN

6. Sources of the figures
-------------------------

Every figure in this datasheet comes from a schematic simulation of the
whole macro or of a block, with junction areas and estimated wire loads, at
the corner named beside it. None comes from the read-margin model or from an
extracted layout yet, because neither is built.
