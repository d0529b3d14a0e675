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
is simulated with it extracted. A March C- self-test controller
(``grolen_bist``, section 7) can drive the macro's inputs and check its
outputs, and a read-margin model (section 6) turns the simulated margin
terms into a failure probability and a yield.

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

Inputs are taken by master-slave registers at the rising CLK edge, except
EN, which enters the control's start latch with CLK. The diagram shows a
read followed by a write.

::

                 tCH          tCL
             |<------->|<------------------->|
    CLK  ____/¯¯¯¯¯¯¯¯¯\_____________________/¯¯¯¯¯¯¯¯¯\____
                 tS |  | tH                  |
    A,WE,D  XXXXXXX|==valid==|XXXXXXXXXXXXXXXX|==valid==|XXXX
    EN      XXXXXXX|=1=|tHEN XXXXXXXXXXXXXXXXXX|=1=|XXXXXXXXXX
                       |<----- tCQ ----->|
    Q       ===========old word===========X====new word=====

The figures below are worst over the corners. The register figures come
from ``signoff sim benches/blocks/periphery.toml register`` at tt, ss and
ff (schematic register with 14 fF of clock load, outside CI), and the
others from the control, read and function benches of the run named in
section 10.

==============================  ===========  =========================  ==================================
Parameter                       Value        Corner                     Run
==============================  ===========  =========================  ==================================
tS, setup of A, WE, D           0.13 ns      ss, 1.08 V, -40 C          register bench, outside CI
tH, hold of A, WE, D            0 ns         tt, ss, ff                 register bench, at most -0.02 ns
tHEN, hold of EN                0.18 ns      ss, 1.08 V, -40 C          control bench
Setup of EN                     not run      every corner               benches hold EN 8.2 ns ahead
tCQ, clock to Q                 2.85 ns      ss, 1.08 V, -40 C          read bench, worst bit and edge
tCQ, clock to Q                 1.75 ns      tt, 1.20 V, 27 C           read bench, worst bit and edge
tCH, clock high                 1.5 ns       every corner               function bench (1.5 ns tested)
tCL, clock low                  8.5 ns       every corner               function bench (8.5 ns tested)
Cycle time                      10 ns        every corner               function bench, 100 MHz
Read cycle, CLK to precharge    2.37 ns      ss, 1.08 V, 125 C          control bench
Write cycle, CLK to precharge   3.77 ns      ss, 1.08 V, 125 C          control bench
==============================  ===========  =========================  ==================================

The internal cycle is self-timed, so the clock's high time does not set
the access. In the function bench the inputs change 0.3 ns after the
falling edge while a wordline may still be open, and no bit error follows.

5. Electrical characteristics
-----------------------------

The table gives the read path at each corner (process, supply,
temperature), from the read bench of the whole run named in section 10,
schematic with the drawn column extracted.

=================  =======  =========  ======  =======  ==========  =======
Corner             Access   Diff. SAE  Margin  Replica  Fixed part  Leakage
=================  =======  =========  ======  =======  ==========  =======
tt, 1.20 V, 27 C   1.75 ns  561 mV     64.1%   117 ps   291 ps      0 mV
tt, 1.20 V, -40 C  1.71 ns  572 mV     64.9%   111 ps   272 ps      0.2 mV
tt, 1.20 V, 125 C  1.83 ns  525 mV     62.8%   126 ps   321 ps      1.2 mV
ss, 1.08 V, -40 C  2.85 ns  500 mV     65.1%   192 ps   429 ps      1.1 mV
ss, 1.08 V, 125 C  2.79 ns  457 mV     66.1%   205 ps   453 ps      0.2 mV
ff, 1.32 V, 125 C  1.30 ns  550 mV     62.0%   86 ps    240 ps      7.2 mV
ff, 1.32 V, -40 C  1.15 ns  624 mV     64.2%   72 ps    196 ps      0.3 mV
sf, 1.08 V, -40 C  2.24 ns  455 mV     65.1%   148 ps   339 ps      0.1 mV
sf, 1.08 V, 125 C  2.23 ns  425 mV     62.4%   157 ps   379 ps      0.5 mV
fs, 1.08 V, 125 C  2.24 ns  545 mV     64.7%   148 ps   389 ps      4.2 mV
fs, 1.08 V, -40 C  2.21 ns  610 mV     66.7%   134 ps   341 ps      0 mV
=================  =======  =========  ======  =======  ==========  =======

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
Supply power, alternating access   312 uW                     tt, 100 MHz             function bench
Read energy, per access            3.58 pJ                    tt, 100 MHz             function bench, alternate reads
Write energy, per access           2.66 pJ                    tt, 100 MHz             function bench, alternate writes
SA input noise, estimate           1.3 to 1.9 mV rms          tt, ss, ff              sense_noise, signoff sim, outside CI
SA resolve, 100 mV input           0.20 ns (0.26 extracted)   ss, 1.08 V, -40 C       sense_resolve, column_resolve, outside CI
=================================  =========================  ======================  =====================================

Read and write energy are the supply energy of the macro alone from one
clock edge to the next, averaged over the 32 reads and the 32 writes of the
alternating part of the function bench. Standby current, with the clock
stopped and every cell holding data, is given at each corner below (standby
bench).

=========================  ===============
Corner                     Standby current
=========================  ===============
tt, 1.20 V, 27 C           0.030 uA
ss, 1.08 V, -40 C          0.001 uA
ff, 1.32 V, 125 C          7.74 uA
sf, 1.08 V, -40 C          0.005 uA
fs, 1.08 V, 125 C          2.00 uA
=========================  ===============

The sense amplifier resolves in 0.20 ns at ss against a stage budget of
0.2 ns on its schematic, with the mux closed from its outputs as in the
macro, and in 0.26 ns extracted (signoff/column.toml), where its internal
nodes carry 9 to 11 fF of wiring. The access time still meets its limit.

6. Read margin
--------------

The read-margin model (``grolen/model.py``) takes its parameters from its
own bench at each corner (``grolen/model_bench.py``): the read current of a
cell against bitline voltage, the leakage of an off cell, the extracted
bitline capacitance, the wordline-to-SAE time of a reduced replica path,
the offset sensitivity of the sense amplifier to each device's threshold,
with the kit's Pelgrom coefficients, and the input-referred noise from
``.noise``. It integrates the cell current over the window to get the
differential at SAE on the bitlines and at the sense-amplifier inputs
behind the read mux, and compares it with a read of the extracted column in
the same window. The per-bit failure probability Pf is the chance that the
offset, the read-current spread and the noise together exceed the
differential at the amplifier inputs, and the yield is Y = exp(-N Pf) with
N = 256. The table gives each term at each corner from the model bench of
the run named in section 10.

==================================  ======  ======  ======  ======  ======
Term                                tt      ss      ff      sf      fs
==================================  ======  ======  ======  ======  ======
Wordline to SAE (ps)                375     569     296     453     488
Bitline differential, column (mV)   513     460     505     422     498
Bitline differential, model (mV)    509     449     512     421     486
Model against column (%)            0.8     2.5     1.3     0.4     2.4
Differential at SA inputs (mV)      436     361     454     366     405
Leakage of 15 cells (mV)            0.0     0.0     1.7     0.0     0.9
Offset sigma (mV)                   5.9     5.2     6.9     5.3     6.6
Noise, estimate (mV rms)            1.5     1.8     1.4     1.3     1.8
Read-current spread, sigma (mV)     11.7    8.5     11.2    13.6    10.0
Margin at SA inputs (sigma)         33.1    35.5    34.2    24.9    33.5
log10 Pf                            -239    -275    -256    -136    -246
Yield                               1.000   1.000   1.000   1.000   1.000
==================================  ======  ======  ======  ======  ======

The smallest margin, 24.9 sigma at sf, is so large that a Gaussian tail
says only that random read failures are not a concern at these sigmas;
the yield rounds to 1. The noise is an estimate at the DC sensing bias,
because ngspice has no periodic noise analysis. The model takes the read
mux as closed when its gate reaches 10% of VDD, which leaves the input
differential 2 to 5% optimistic, and it counts only the threshold
mismatch of the amplifier. At ff the model's offset sigma, 6.9 mV, is
below the 8.2 mV of the 40-sample sense_offset bench. The model's
leakage at ff and 125 C (1.7 mV) is a quarter of the read bench's
uniform-less-worst figure (7.2 mV); the difference is not explained yet.

A stretch check compares the model's importance-sampled Pf with 200
mismatch runs of the schematic column in a sense window short enough
that failures are common (failure_check bench).

7. Self-test controller
-----------------------

``grolen_bist`` (``bist/grolen_bist.sv``) runs March C- (up w0, up r0 w1,
up r1 w0, down r0 w1, down r1 w0, up r0) over the 32 words with each of
the data backgrounds 00, 55, 33 and 0F (hex), so coupling faults between
the bits of a word are found too. A run takes 1280 access cycles, and
bist_done rises at the 1281st rising edge after the edge that takes
bist_start, because the last read is compared one cycle later. While the
controller is idle, the functional inputs pass to the macro unchanged. The
controller has the pins below.

=========================  =========  ==============================================
Pin                        Direction  Function
=========================  =========  ==============================================
clk                        input      system clock, 100 MHz
reset                      input      synchronous reset, active high
bist_start                 input      a rising level starts a run while idle
en, we                     input      functional access enable and write
address[4:0], data[7:0]    input      functional address and write data
macro_en, macro_we         output     to the macro's EN and WE
macro_address[4:0]         output     to the macro's A4..A0
macro_data[7:0]            output     to the macro's D7..D0
macro_q[7:0]               input      from the macro's Q7..Q0
bist_busy                  output     high from the start edge until bist_done
bist_done                  output     high after a run, until the next start or reset
bist_fail                  output     a read differed from its expected word
bist_fail_address[4:0]     output     address of the first failing read
bist_fail_background[1:0]  output     background of that read (0 to 3 for 00, 55, 33, 0F)
=========================  =========  ==============================================

A cocotb bench in Icarus drives the controller around a Python model of
the macro (``grolen/macro_model.py``), checks every access against it, and
injects 104 faults drawn with a fixed seed over every class: stuck-at,
transition, inversion, idempotent and state coupling within a word and
between words, in both aggressor orders and for both victim values, and
address decoder faults. The stock ihp-sg13g2 OpenROAD flow routes it at
100 MHz. The results are in the table below, from the bist and flow
benches of the run named in section 10.

=====================================  =========================================
Figure                                 Value
=====================================  =========================================
Failed checks, clean runs              0
Injected faults not reported           0 of 104
Unknown outputs after reset            0
Routing violations                     0
Setup slack, slow corner, 5% derate    3.29 ns (1.08 V, 125 C)
Hold slack, fast corner, 5% derate     0.18 ns (1.32 V, -40 C)
Cells, area                            348 cells (31 flip-flops), 4538 um2
=====================================  =========================================

8. Layout
---------

The critical column is drawn at a cell pitch of 2.10 by 2.73 um, with the
cells mirrored in pairs (``doc/column_layout.png``). In the stack, each
bitline has its supply line (VSS beside BL, VDD beside BLB) 0.275 um away.
The sense amplifier is drawn about the column's centre. Each side of its
input pair has two fingers round its own drain, with the tail at both ends
and in the middle, and its Metal4 risers are mirrored, with SAE between the
two latch risers, so each node of a differential pair has its twin's
neighbours. The column measures 4.90 by 82.29 um (403.2 um2, signoff's
column.area_um2), and passes the kit's DRC and LVS (signoff/column.toml).

The extracted wiring of each pair of twin nets is given below.

================================  =========  =========
Nets                              Wiring     Twin
================================  =========  =========
BL, BLB                           13.64 fF   13.36 fF
SBL, SBLB (amplifier inputs)      1.99 fF    2.00 fF
drain, drainb (input pair)        9.68 fF    9.59 fF
latch, latchb                     10.70 fF   10.82 fF
SO, SOB                           8.93 fF    9.02 fF
================================  =========  =========

The offset search on the extracted amplifier with nominal devices
(column_offset, through the mux) gives 0.41, 0.34 and 0.16 mV at tt, ss
and ff, against 2 mV. An estimate of the macro, from eight drawn columns
of two cell widths (4.2 um), the replica column, the decoder and drivers
(about 15 um) and 20 um of control, registers and latches, is about 51 by
101 um, or 5,200 um2. This is an estimate, not a drawn figure. The
self-test controller's routed block is 10,778 um2 of core.

The plots below are made by ``doc/plots.py`` from the run folders of the
run named in section 10: the differential at SAE and the access time
against corner and temperature (``doc/read_corners.png``), a read butterfly
curve of one tt sample (``doc/butterfly.png``) and the offset histogram of
the 40 mismatch samples at each corner (``doc/offset_histogram.png``).

.. image:: read_corners.png
.. image:: butterfly.png
.. image:: offset_histogram.png
.. image:: column_layout.png

9. Not yet met
--------------

The items below stand in signoff/pending, which CI prints. The function
row at ss has no figure, because ngspice stops with "timestep too small"
at 325 ns (design notes 5.11). The differential at SAE, 425 to 624 mV, is
above the design band of 150 to 350 mV of the replica timing (design notes
5.1). The CPU time of CI is above the 200 minutes of the plan (README
section 5).

10. Sources of the figures
--------------------------

Unless a line says otherwise, every figure comes from the clean-clone CI
run named in the README (``.ci/run``, which runs ``signoff run`` on
``signoff/grolen.toml`` and ``signoff/column.toml``), schematic with the
drawn column extracted (capacitance only). The snm and sense_offset
figures come from the schematic cell and amplifier with 40 mismatch
samples. The read-margin terms, Pf and yield come from the model, with
parameters simulated by the model bench at each corner; the column
differential that the model is compared with is the extracted column's.
The self-test figures come from logic simulation and the OpenROAD flow.

11. Crossing runs
-----------------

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
