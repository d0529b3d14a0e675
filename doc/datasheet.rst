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
high time. The critical column is drawn, and every whole-macro figure below
is simulated with it extracted.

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
   releases the precharge. WLEN then opens the addressed wordline and, through
   a copy of the predecoder and row gate, the replica wordline, which crosses
   the 16 columns with the gate load of a row. Ten copies of the bitcell pull
   the replica bitline down, and when it crosses its detector, after a delay
   segment that MARGIN bypasses, SAE fires the latch-type sense amplifiers.
   One stage later KILL_B closes the wordlines, the read mux closes with SAE,
   and the output latch takes the result, so Q changes only after a read.

3.2 Write
   A write holds the wordline for the replica time plus a fixed extension,
   and the write drivers pull one bitline of the selected column low through
   the NMOS pass gates of the mux. No sense enable is fired.

3.3 EN low
   An edge with EN low starts nothing. EN enters the start latch's set gate
   with CLK, and the set pulse ends as soon as the latch holds itself, so EN
   must be held only until then.

3.4 Margin mode
   MARGIN is a static test pin. It bypasses the delay segment between the
   replica detector and the SAE gate, which is sized on the pull time of the
   real bitline, so the differential at SAE falls to about 64% of normal.

3.5 Power-up
   The control has no reset pin. From any power-up state it returns to idle
   (precharge on, wordlines, SAE and write drivers off) with no clock edge:
   0 errors at every corner in the startup bench (supply ramps with CLK low
   and high, and each forced state of the start and stop latches),
   clean-clone CI run, schematic with the drawn column extracted.

The operation table below gives the access for each level of EN and WE at
the rising CLK edge.

====  ====  ======  ================================================
EN    WE    MARGIN  Access
====  ====  ======  ================================================
0     x     x       none, Q holds
1     1     x       write D to word A
1     0     0       read word A to Q
1     0     1       read word A to Q with the shortened sense window
====  ====  ======  ================================================

4. Timing
---------

Inputs are taken by master-slave registers at the rising CLK edge. The
figures below are from the control and read benches of the whole run named
in section 8, worst over the five corners and both temperatures.

==============================  ==========  ==============================
Parameter                       Value       Corner
==============================  ==========  ==============================
EN hold after CLK               0.18 ns     ss, 1.08 V, -40 C
Clock to Q, worst bit and edge  2.85 ns     ss, 1.08 V, -40 C
Clock to Q, worst bit and edge  1.75 ns     tt, 1.20 V, 27 C
Clock high and low phase        1 ns min    every corner (function bench)
==============================  ==========  ==============================

5. Electrical characteristics
-----------------------------

The table gives the read path at each corner (process, supply,
temperature), from the read bench of the whole run named in section 8,
schematic with the drawn column extracted.

===========================  ======  =========  ==========  ========  ==========  ===========
Corner                       Access  Diff. SAE  Margin      Replica   Fixed part  Leakage
===========================  ======  =========  ==========  ========  ==========  ===========
tt, 1.20 V, 27 C             1.75 ns 561 mV     64.1%       117 ps    291 ps      0 mV
tt, 1.20 V, -40 C            1.71 ns 572 mV     64.9%       111 ps    272 ps      0.2 mV
tt, 1.20 V, 125 C            1.83 ns 525 mV     62.8%       126 ps    321 ps      1.2 mV
ss, 1.08 V, -40 C            2.85 ns 500 mV     65.1%       192 ps    429 ps      1.1 mV
ss, 1.08 V, 125 C            2.79 ns 457 mV     66.1%       205 ps    453 ps      0.2 mV
ff, 1.32 V, 125 C            1.30 ns 550 mV     62.0%       86 ps     240 ps      7.2 mV
ff, 1.32 V, -40 C            1.15 ns 624 mV     64.2%       72 ps     196 ps      0.3 mV
sf, 1.08 V, -40 C            2.24 ns 455 mV     65.1%       148 ps    339 ps      0.1 mV
sf, 1.08 V, 125 C            2.23 ns 425 mV     62.4%       157 ps    379 ps      0.5 mV
fs, 1.08 V, 125 C            2.24 ns 545 mV     64.7%       148 ps    389 ps      4.2 mV
fs, 1.08 V, -40 C            2.21 ns 610 mV     66.7%       134 ps    341 ps      0 mV
===========================  ======  =========  ==========  ========  ==========  ===========

Replica is the time from the far end of the replica wordline to RDONE, and
the fixed part from RDONE to SAE in normal mode. The replica wordline
reaches its far end 7 to 14 ps after the addressed one at every corner. The
wordline closes 0.10 to 0.24 ns after SAE, and the low bitline stops at
0.17 V or above. Before the wordline opens, both bitlines of a column rise
35 to 50 mV above VDD together, from the precharge release and the
unselected read select, and after SAE the amplifier's reset kicks them 63 to
99 mV above VDD while the precharge is on, so neither moves a differential.

The other characteristics are given below, from the same run unless noted.

=================================  =========================  ======================  =====================================
Parameter                          Value                      Corner                  Run
=================================  =========================  ======================  =====================================
Sense-amplifier offset sigma       6.0 mV                     tt                      sense_offset, 40 samples, schematic
Sense-amplifier offset sigma       8.2 mV                     ff, 1.32 V, 125 C       sense_offset, 40 samples, schematic
Read SNM, mean minus 3 sigma       184 mV                     tt                      snm, 40 samples, schematic cell
Read SNM, mean minus 3 sigma       116 mV                     fs, 1.08 V, 125 C       snm, 40 samples, schematic cell
Standby current                    7.7 uA                     ff, 1.32 V, 125 C       standby bench
Standby current                    0.03 uA                    tt                      standby bench
Supply power, alternating access   312 uW                     tt, 100 MHz             function bench, clean-clone CI run
SA input noise, estimate           1.3 to 1.9 mV rms          tt, ss, ff              sense_noise, signoff sim, outside CI
SA resolve, 100 mV input           0.46 ns                    ss, 1.08 V, -40 C       sense_resolve, signoff sim, outside CI
=================================  =========================  ======================  =====================================

The sense amplifier resolves in 0.46 ns at ss against a stage budget of
0.2 ns, because the mux isolates its inputs as SAE rises and the falling tail
pulls the input gates down. The access time still meets its limit with
2.1 ns to spare.

6. Read margin and layout
-------------------------

6.1 Read margin
   The budget is in section 3 of the README. At the corner with the smallest
   differential (sf, 1.08 V, 125 C) 425 mV stand against 33 mV of 6 sigma of
   offset at that corner. The read-margin model, its failure probability and
   yield are not built yet.

6.2 Critical column
   The column is drawn at a cell pitch of 2.10 by 2.73 um, with the cells
   mirrored in pairs and the sense amplifier's input pair common-centroid
   with dummies. It measures 4.90 by 80.91 um (396.5 um2, signoff's
   column.area_um2), and passes the kit's DRC and LVS (signoff/column.toml).
   Its extracted bitline wiring is 13.7 fF (BL) and 15.1 fF (BLB). An
   estimate of the macro, from eight drawn columns of two cell widths
   (4.2 um), the replica column, the decoder and drivers (about 15 um) and
   20 um of control, registers and latches, is about 51 by 101 um, or
   5,200 um2. This is an estimate, not a drawn figure.

7. Not yet met
--------------

The items below stand in signoff/pending, which CI prints: the function
row at ss, where ngspice stops with "timestep too small" at 325 ns (design
notes 5.11), the differential design band of 150 to 350 mV, the CPU budget
of CI (248 CPU minutes in the clean-clone CI run against 200), the read-margin model with its agreement row,
the importance-sampled failure check, the self-test controller with its
bench and flow, and their two planted faults. The crossing runs of
benches/blocks/crossings.toml are in section 9.

8. Sources of the figures
-------------------------

Unless a line says otherwise, every figure comes from the whole run of
``signoff run signoff/grolen.toml`` on this checkout described in the
README, schematic with the drawn column extracted (capacitance only). The
snm and sense_offset figures come from the schematic cell and amplifier.
No figure comes from a model, since the model is not built.

9. Crossing runs
----------------

Before the corners were counted as closed, the shortest bench of each block
was run once outside CI at the crossings that the ranges allow
(``benches/blocks/crossings.toml``, ``signoff sim`` with nominal devices,
schematic with the drawn column extracted). The table gives each crossing
and its result.

====================================  ========  ===========  =======  ==========  =====================  ========
Crossing                              Access    Diff. SAE    Margin   Leakage     Control                Read SNM
====================================  ========  ===========  =======  ==========  =====================  ========
ss, 1.08 V, 125 C, passives wcs       2.79 ns   457 mV       66.1%    0.2 mV      met, EN hold 0.17 ns   204 mV
ff, 1.08 V, 125 C, passives bcs       1.79 ns   478 mV       62.7%    9.3 mV      met                    142 mV
ff, 1.32 V, -40 C, passives bcs       1.15 ns   624 mV       64.2%    0.3 mV      met                    217 mV
sf, 1.08 V, 125 C                     2.23 ns   425 mV       62.4%    0.5 mV      met                    198 mV
fs, 1.08 V, -40 C                     2.21 ns   610 mV       66.7%    0 mV        met                    190 mV
tt, 1.20 V, 27 C, passives wcs        1.76 ns   567 mV       64.4%    0 mV        met                    219 mV
tt, 1.20 V, 27 C, passives bcs        1.74 ns   556 mV       63.7%    0 mV        met                    219 mV
====================================  ========  ===========  =======  ==========  =====================  ========

Every block met its rows at every crossing: the read bench (access time,
differential, margin band, no read error), the control bench (sequence,
EN hold at most 0.17 ns, set window at least 2.9 times the set time), the
nominal read SNM and the offset search, which bracketed the nominal
amplifier within 1 mV at each crossing. Mismatch was not run at the
crossings. The highest leakage, 9.3 mV, is at ff, 1.08 V and 125 C, under
the 10 mV of the budget.
