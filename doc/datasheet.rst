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
   The rising CLK edge with EN high sets the control's start latch. WLEN
   follows one NAND2 and an inverter later and releases the precharge, so
   the bitlines float only from the wordline enable on. WLEN opens the
   addressed wordline and, through a copy of the predecoder and row gate,
   the replica wordline, which crosses the 16 columns with the gate load of
   a row. Eight copies of the bitcell pull the replica bitline down, and a
   large skewed gate on that bitline drives SAE directly, one inversion
   after it, into the eight amplifier tails. SAE closes the wordlines
   through KILL_B three stages later. The read mux closes once bit 0's
   amplifier outputs have separated, and the output latch takes the
   result, so Q changes only after a read.

3.2 Write
   A write holds the wordline for the replica time plus a fixed extension,
   and the write drivers pull one bitline of the selected column low through
   the NMOS pass gates of the mux. The sense gate is not armed, so no sense
   enable is fired. At the end of the extension KILL_B closes the
   wordlines, and precharge returns after them.

3.3 EN low
   An edge with EN low starts nothing. EN enters the start latch's set gate
   with CLK, and the set pulse ends as soon as the latch holds itself, so EN
   must be held only until then.

3.4 Margin mode
   MARGIN is a static test pin. It opens a second replica wordline whose
   sixteen cells join the eight of a normal read, so the replica bitline
   reaches the sense gate's trip level sooner and the differential at SAE
   falls to about 64% of normal at tt (section 5).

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
tHEN, hold of EN                0.19 ns      ss, 1.08 V, -40 C          control bench
Setup of EN                     not run      every corner               benches hold EN 8.2 ns ahead
tCQ, clock to Q                 1.82 ns      ss, 1.08 V, -40 C          read bench, worst bit and edge
tCQ, clock to Q                 1.12 ns      tt, 1.20 V, 27 C           read bench, worst bit and edge
tCH, clock high                 1.5 ns       every corner               function bench (1.5 and 8.5 ns tested)
tCL, clock low                  8.5 ns       every corner               function bench (8.5 and 1.4 ns tested)
Cycle time                      10 ns        every corner               function bench, 100 MHz
Read cycle, CLK to precharge    2.18 ns      ss, 1.08 V, 125 C          control bench
Write cycle, CLK to precharge   3.81 ns      ss, 1.08 V, 125 C          control bench
==============================  ===========  =========================  ==================================

The internal cycle is self-timed, so the clock's high time does not set
the access. In the function bench the inputs change 0.3 ns after the
falling edge while a wordline may still be open, and no bit error follows.

The read path is budgeted stage by stage at ss, 1.08 V. The table gives
each stage for the slowest bit of the worst-pattern read, from the read
bench of the run named in section 10 (50% points: CLK, WLEN, the row's
decoded WLB, the far end of the wordline, SAE, the amplifier's rising
output and Q).

==================================  ========  ========  ========  ========  ========  ========  ========
Stage (ps)                          Budget    tt -40 C  tt 125 C  ss -40 C  ss 125 C  ff -40 C  ff 125 C
==================================  ========  ========  ========  ========  ========  ========  ========
CLK pin to WLEN                     400       192       192       316       303       129       135
Predecode and decode                300       172       183       285       284       115       129
Wordline driver and far-end rise    350       177       193       276       287       123       140
Wordline to SAE                     350       212       247       350       381       145       177
SAE to the amplifier output         200       186       181       330       306       115       117
Output latch and Q                  400       158       164       262       258       103       112
Clock to Q of the slowest bit       2000      1098      1161      1820      1819      730       810
==================================  ========  ========  ========  ========  ========  ========  ========

The wordline-to-SAE stage at ss and 125 C (381 ps against 350) and the
sense stage at ss are over their budgets. SAE itself rises
over about 100 ps into the eight amplifier tails and the amplifier drives
the output latch and the mux-closing NOR; the whole path still meets the
2.0 ns of the budget. The extracted amplifier alone resolves 100 mV in
257 ps at ss and -40 C against 200 ps (column configuration,
sense_resolve, listed as open). CLK to WLEN follows the address
register's clock-to-Q by at most 77 ps (control bench, wordline_enable
row).

5. Electrical characteristics
-----------------------------

The table gives the read path at each corner (process, supply,
temperature), from the read bench of the whole run named in section 10,
schematic with the drawn column and wordline driver extracted. Access is the worst bit and
edge, the differential and margin the worst bit, and the share the
differential at the replica trip (RDONE) over that at SAE.

=================  =======  =========  ======  =====  =======  ======  =======
Corner             Access   Diff. SAE  Margin  Share  Replica  T_fix   Leakage
=================  =======  =========  ======  =====  =======  ======  =======
tt, 1.20 V, 27 C   1.12 ns  304 mV     63.3%   0.63   148 ps   79 ps   0.0 mV
tt, 1.20 V, -40 C  1.10 ns  307 mV     63.3%   0.64   141 ps   71 ps   0.0 mV
tt, 1.20 V, 125 C  1.16 ns  289 mV     62.8%   0.62   159 ps   90 ps   0.3 mV
ss, 1.08 V, -40 C  1.82 ns  272 mV     61.2%   0.66   245 ps   109 ps  0.0 mV
ss, 1.08 V, 125 C  1.82 ns  262 mV     61.1%   0.64   256 ps   128 ps  0.0 mV
ff, 1.32 V, 125 C  0.81 ns  302 mV     63.2%   0.62   110 ps   67 ps   1.8 mV
ff, 1.32 V, -40 C  0.73 ns  333 mV     64.0%   0.63   92 ps    52 ps   0.0 mV
sf, 1.08 V, -40 C  1.42 ns  243 mV     59.8%   0.67   187 ps   81 ps   0.0 mV
sf, 1.08 V, 125 C  1.41 ns  229 mV     59.6%   0.65   195 ps   96 ps   0.1 mV
fs, 1.08 V, 125 C  1.44 ns  303 mV     65.3%   0.61   187 ps   115 ps  1.1 mV
fs, 1.08 V, -40 C  1.44 ns  330 mV     65.9%   0.62   172 ps   95 ps   0.0 mV
=================  =======  =========  ======  =====  =======  ======  =======

Replica is the time from the far end of the replica wordline to RDONE, and
T_fix from RDONE to SAE in normal mode. The replica wordline reaches its
far end within 4 ps of the addressed one at every corner. The wordline
closes 0.13 to 0.32 ns after SAE (control bench). Leakage is the fall of the
line that should stay high, from precharge release to SAE, in the worst
pattern less the same read with every cell holding the read value; WLEN
releases the precharge 0.18 to 0.42 ns before the wordline rises.

The other characteristics are given below, from the same run unless noted.

=================================  =========================  ======================  =====================================
Parameter                          Value                      Corner                  Run
=================================  =========================  ======================  =====================================
Sense-amplifier offset sigma       8.5 mV                     tt                      sense_offset, 40 samples, schematic
Sense-amplifier offset sigma       11.8 mV                    ff, 1.32 V, 125 C       sense_offset, 40 samples, schematic
Read SNM, mean minus 3 sigma       184 mV                     tt                      snm, 40 samples, schematic cell
Read SNM, mean minus 3 sigma       116 mV                     fs, 1.08 V, 125 C       snm, 40 samples, schematic cell
Supply power, alternating access   315 uW                     tt, 100 MHz             function bench
Read energy, per access            3.62 pJ                    tt, 100 MHz             function bench, alternate reads
Write energy, per access           2.68 pJ                    tt, 100 MHz             function bench, alternate writes
SA input noise, estimate           1.3 to 1.9 mV rms          tt, ss, ff              sense_noise, signoff sim, outside CI
SA resolve, 100 mV input           0.20 ns (0.26 extracted)   ss, 1.08 V, -40 C       sense_resolve outside CI; column_resolve
=================================  =========================  ======================  =====================================

Read and write energy are the supply energy of the macro alone from one
clock edge to the next, averaged over the 32 reads and the 32 writes of the
alternating part of the function bench. Standby current, with the clock
stopped and every cell holding data, is given at each corner below (standby
bench).

=========================  ===============
Corner                     Standby current
=========================  ===============
tt, 1.20 V, 27 C           0.033 uA
ss, 1.08 V, -40 C          0.001 uA
ff, 1.32 V, 125 C          8.50 uA
sf, 1.08 V, -40 C          0.006 uA
fs, 1.08 V, 125 C          2.15 uA
=========================  ===============

The sense amplifier resolves in 0.20 ns at ss against a stage budget of
0.2 ns on its schematic, with the mux closed from its outputs as in the
macro, and in 0.26 ns extracted (signoff/column.toml), where its internal
nodes carry 9 to 11 fF of wiring. The access time still meets its limit.

6. Read margin
--------------

The read-margin model (``grolen/model.py``) predicts the read from
parameters that its own bench (``grolen/model_bench.py``) simulates at
the corner being judged. The bench runs five short decks: the cell's read
current against bitline and wordline level and an off cell's leakage
(``cell.sp``), the small-signal loads of the extracted column and of the
replica bitline at each bitline level (``capacitance.sp``), the sense
gate's trip level and fixed delay on the replica column with the SAE load
of eight drawn columns (``replica.sp``), the amplifier's offset
sensitivities, and its input-referred noise from ``.noise``.

The wordline-to-SAE time is the replica's own. Eight copies of the cell
current (24 in margin mode), each following the simulated wordline edge,
pull the replica bitline's capacitance from its level at precharge
release to the trip level of the sense gate, the level at which the
loaded gate's static output crosses VDD/2. T_fix, from that crossing to
SAE, comes from the sense gate deck. The replica bitline's load is taken
with the gate armed and SAE held, because under its 80 fF SAE hardly moves
before the trip. Over that window the model integrates the read current
on BL with its sense input behind the open mux, and the leakage of the 15
opposite cells on BLB, the line that should stay high, from precharge
release (PRE_N within 1% of VDD) on, starting from the bitline levels that
the column deck gives at that moment. BLB also follows BL through their
coupling capacitance. The per-bit failure probability Pf is the chance
that the offset, the read-current spread and the noise together exceed
the differential at the amplifier inputs, and the yield is
Y = exp(-N Pf) with N = 256.

The model is checked against its column deck (``benches/model/read.sp``),
a normal-mode read of the extracted column at the far end of row 15,
timed by its own replica column and sense gate and driven by the
macro's control, decoder and wordline drivers. SAE, PRE_N and the
wordline carry the cells of the other bits (seven amplifier tails,
fourteen precharge cells) and the wiring of the seven other drawn
columns from the current extraction, so no typed window or load sits on
the timed path. The table gives each term at each corner from
the model bench of the run named in section 10.

==================================  ======  ======  ======  ======  ======
Term                                tt      ss      ff      sf      fs
==================================  ======  ======  ======  ======  ======
Wordline to SAE, model (ps)         234     370     179     273     315
Wordline to SAE, column deck (ps)   236     372     180     276     315
Pull to trip, model (ps)            68      119     46      87      82
Pull to trip, column deck (ps)      72      125     49      93      87
T_fix, model (ps)                   166     252     131     186     232
Bitline differential, model (mV)    315     287     311     247     313
Bitline differential, deck (mV)     328     298     319     261     327
Model against deck (%)              3.9     3.9     2.6     5.2     4.1
Differential at SA inputs (mV)      282     254     282     225     275
Leakage on BLB from release (mV)    0.0     0.0     2.1     0.0     1.3
Offset sigma (mV)                   8.4     6.6     11.1    7.5     8.8
Read-current spread, sigma (mV)     9.5     11.6    7.8     10.3    8.6
Margin at SA inputs (sigma)         22.0    18.7    20.7    17.5    22.2
log10 Pf                            -107    -78     -95     -68     -109
Yield                               1.000   1.000   1.000   1.000   1.000
==================================  ======  ======  ======  ======  ======

The model's wordline-to-SAE time is within 1.3% of the deck's at every
corner. Its pull to the trip is 4 to 6 ps short, because the replica
wordline couples into the replica bitline through its eight access
devices, which the model does not count. At most corners the deck's high
line ends up to 30 mV above its level at release, because the rising
wordline couples into both bitlines alike, so the kick leaves the
differential alone. The model takes the read mux as open up to SAE and
counts only the threshold mismatch of the amplifier.

The table sets the model's differential at SAE beside its column deck's
and the whole-macro read bench's worst bit, at each corner, all from the
run named in section 10. The read bench's row 15 sits at the far end of
the macro's own wordline and replica, so it is the figure the model must
predict. The model is 1.7 to 5.3% above the read bench at every corner
and 2.6 to 5.2% below its own deck, which is itself 6 to 10% above the
read bench. The cause of the gap between the deck and the macro has not
been traced.

=================  ==========  ==========  ===============  ========
Corner             Model (mV)  Deck (mV)   Read bench (mV)  Model (%)
=================  ==========  ==========  ===============  ========
tt, 1.20 V, 27 C   315         328         304              +3.5
ss, 1.08 V, -40 C  287         298         272              +5.3
ff, 1.32 V, 125 C  311         319         302              +2.9
sf, 1.08 V, -40 C  247         261         243              +1.7
fs, 1.08 V, 125 C  313         327         303              +3.4
=================  ==========  ==========  ===============  ========

The earlier gap between the leakage figures (model 1.7 mV against the
read bench's 7.2 mV at ff and 125 C) had two causes. The read bench took
the uniform pattern less the worst pattern, which counts both bitlines,
since in the uniform pattern the 15 cells leak from BL instead. With
precharge released at the start of the access, half of the loss came
before the wordline opened, on bitlines that stood 35 to 50 mV above VDD,
while the model integrated from the wordline on and from VDD. Both now
take the loss on the high line alone from precharge release, which the
wordline enable releases, and the model starts from the simulated level
at release (2.1 mV at ff and 125 C, against 1.7 mV in the read bench).

Margin mode screens weak cells. With an amplifier at six sigma of offset
and noise, a cell reads in normal mode (k = 8) down to 17.3% of the
nominal read current and fails in margin mode (k' = 24) below 29.8% (tt,
model bench, ``model.normal_fail_fraction`` and
``model.margin_screen_fraction``), so margin mode fails the cells between
17.3 and 29.8% of nominal that a normal read still passes. At ss, -40 C
the two fractions are 15.5 and 26.8%, and at sf 19.6 and 35.5%. The
model's margin-mode differential is 58 to 64% of normal over the corners.

A stretch check compares an importance-sampled Pf with 200 fixed-seed
mismatch runs of the schematic column, in a sense window short enough
that failures are common (failure_check bench at tt). SAE follows the
wordline by 25 ps at the buffer inputs, 51 ps between the 50% points, and
the nominal column then has 7.0 mV of margin at the amplifier's inputs.
Every importance sample is itself a run of the schematic column in the
same window and with the same failure test. Each of its 148 kit devices
gets its threshold, current factor, width and length by alter, drawn with
the kit's own sigmas, and the thresholds of the read cell's access and
pull-down devices and of the amplifier's six devices are drawn around
the design point of a linear fit of the margin, found from flip-point
searches. Each sample is weighted by its likelihood ratio. The figures
are in the table below, from the run named in section 10.

=======================================  ==================================
Figure                                   Value
=======================================  ==================================
Plain runs failing                       42 of 200, Pf 0.21 (se 0.029)
Importance samples failing               93 of 200
Importance-sampled Pf                    0.246 (se 0.022)
95% interval of the estimate             0.203 to 0.288
pf_ratio (interval)                      1.17 (0.97 to 1.37)
=======================================  ==================================

A known-answer test holds the estimator within 5% of the Gaussian tail at
4 sigma (Pf 3.2e-5), where a wrong weight normaliser is orders of
magnitude off.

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

A read that differs from its expected word, or returns X or Z on any bit,
sets bist_fail, because the compare is a case inequality. A cocotb bench
in Icarus drives the controller around a Python model of the macro
(``grolen/macro_model.py``), checks every access against it, and injects
three sets of faults. 104 are drawn with a fixed seed over every class:
stuck-at, transition, inversion, idempotent and state coupling within a
word and between words, in both aggressor orders and for both victim
values, and address decoder faults. A fixed list holds every ordered bit
pair of word 13 with each of the ten coupling variants (560 faults), so
each background is needed: with 55, 33 or 0F left out, 32 of them are
missed. Eight reads return X or Z (an X word in each read element, one X
bit, a Z word, and X on every read), and each must be reported at its own
address and background. The stock ihp-sg13g2 OpenROAD flow routes the
controller at 100 MHz, and setup and hold are timed at both the slow and
the fast corner with the kit's Liberty and a 5% derate. The kit has no
slow view at -40 C, so that crossing is not timed. The results are in the
table below, from the bist and flow benches of the run named in section 10.

=====================================  =========================================
Figure                                 Value
=====================================  =========================================
Failed checks, clean runs              0
Injected faults not reported           0 of 672 (104 seeded, 560 listed, 8 unknown reads)
Unknown outputs after reset            0
Routing violations                     0
Setup slack, worst, 5% derate          3.33 ns (slow, 1.08 V, 125 C), 4.32 ns fast
Hold slack, worst, 5% derate           0.18 ns (fast, 1.32 V, -40 C), 0.42 ns slow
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

The wordline driver and the row decoder are drawn by a second gdstk
script (``layout/periphery.py``, ``doc/periphery_layout.png``), and every
macro bench simulates them extracted. The driver is one leaf cell of
50.8 um2 (15.36 um long), one 2.73 um row high, and rows are mirrored about
their rails. The decoder is one leaf cell of 24.19 by 49.50 um (1197.4 um2).
Its 16 row NAND2s and the RWLB and RWLB2 rows stand on the bitcell pitch,
with the predecoders in a column beside them. A1 and A2 are predecoded
with WLEN onto four PB lines that run the height of the rows (11.0 to
12.1 fF each). A3 and A4 are predecoded onto a short PA line beside each
block of four rows (7 fF), which settles with the address before WLEN. The
replica row is driven through a copy of the PB predecoder whose line
carries a spur to a PB line's load (10.7 fF). Both cells pass the kit's DRC
and LVS in their own configurations (``signoff/wordline_driver.toml`` and
``signoff/row_decoder.toml``), each with its own rows, from the run named in section 10.

The drawn blocks' own rows are given below at each corner and
temperature, extracted.

=================================  =======  =======  =======  =======  =======  =======  ========
Figure                             tt -40   tt 125   ss -40   ss 125   ff -40   ff 125   Limit
=================================  =======  =======  =======  =======  =======  =======  ========
Far-end wordline rise, 10-90% (ns) 0.056    0.071    0.078    0.094    0.044    0.055    0.15
WLEN to selected WLB (ns)          0.164    0.173    0.268    0.266    0.111    0.123    0.3
Replica lead, same access (ps)     1.7      1.5      3.5      3.1      -1.0     -1.1     -10 to 10
=================================  =======  =======  =======  =======  =======  =======  ========

The wordline rise is driven from a kit NAND2 into 16 bitcells and the
array's wordline wire, and the decoder's outputs each load a wordline
driver. In the macro benches the decoder is still simulated as its
schematic with the drawn line loads, because with the drawn decoder the
address registers reach its inputs after WLEN (design notes 10.3,
signoff/pending).

The offset search on the extracted amplifier with nominal devices
(column_offset, through the mux) gives 0.41, 0.34 and 0.16 mV at tt, ss
and ff, against 2 mV. An estimate of the macro, from eight drawn columns
of two cell widths (4.2 um), the replica column (2.1 um), the drawn decoder
and drivers beside the rows (24.19 and 15.36 um) and 20 um of control,
registers and latches below the columns, is about 75 by 101 um, or
7,600 um2. This is an estimate from the drawn blocks, not a drawn macro. The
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
.. image:: periphery_layout.png

9. Not yet met
--------------

The items below stand in signoff/pending, which CI prints. The extracted
sense amplifier resolves 100 mV in 257 ps at ss and -40 C against 200 ps
(design notes 5.13). The model's offset sigma is 11.1 mV at ff against the
own 10 mV row, as the 40-sample bench gives 11.8 mV there (design notes
5.14 and 7.8), so the planted minimum-size latch is not told apart by that
row. The CPU time of CI is above the 200 minutes of the plan (README
section 5). The drawn row decoder is not yet simulated in the macro: with
it, the address registers reach the decoder after WLEN at ss, the replica
wordline leads the selected one by 60 ps, and margin mode reads 71 to 75%
of normal (design notes 10.3).

10. Sources of the figures
--------------------------

Unless a line says otherwise, every figure comes from the clean-clone CI
run named in the README (``.ci/run``, which runs ``signoff run`` on
``signoff/grolen.toml``, ``signoff/column.toml``,
``signoff/wordline_driver.toml`` and ``signoff/row_decoder.toml``),
schematic with the drawn column and the drawn wordline driver extracted
(capacitance only). The specification sets the access time with the
decoder and the wordline driver on schematic; the driver is simulated
extracted instead, and the decoder as its schematic with the line loads
of its drawn extraction. The snm and sense_offset
figures come from the schematic cell and amplifier with 40 mismatch
samples. The read-margin terms, Pf and yield come from the model, with
parameters simulated by the model bench at each corner; the column
differential that the model is compared with is the extracted column's.
The self-test figures come from logic simulation and the OpenROAD flow.

11. Crossing runs
-----------------

The shortest bench of each block was run once outside CI at the crossings
that the ranges allow, on commit 88fbcd9: ``signoff sim
benches/blocks/crossings.toml read control snm sense_offset`` at its seven
corners, with nominal devices, on the schematic macro with the drawn column
extracted (capacitance only) and the wordline driver and row decoder as
their schematics; 38 CPU minutes. Access, differential, margin and leakage
are taken as in section 5. EN hold and the start window (set window over
the latch's set time) come from the control bench, read SNM from the
nominal cell, and offset from the search on the nominal amplifier, as the
middle of its 1 mV bracket.

===============================  =======  =========  ======  =======  ========  ======  ======  =======
Crossing                         Access   Diff. SAE  Margin  Leakage  EN hold   Window  SNM     Offset
===============================  =======  =========  ======  =======  ========  ======  ======  =======
ss, 1.08 V, 125 C, passives wcs  1.80 ns  262 mV     61.2%   0.0 mV   0.183 ns  3.17    204 mV  0.5 mV
ff, 1.08 V, 125 C, passives bcs  1.12 ns  257 mV     63.0%   2.3 mV   0.121 ns  3.48    142 mV  0.5 mV
ff, 1.32 V, -40 C, passives bcs  0.73 ns  333 mV     64.1%   0.0 mV   0.080 ns  3.18    217 mV  1.5 mV
sf, 1.08 V, 125 C                1.40 ns  229 mV     59.6%   0.2 mV   0.148 ns  3.49    198 mV  0.5 mV
fs, 1.08 V, -40 C                1.43 ns  330 mV     66.1%   0.0 mV   0.152 ns  2.64    190 mV  -0.5 mV
tt, 1.20 V, 27 C, passives wcs   1.12 ns  311 mV     62.8%   0.0 mV   0.117 ns  3.18    219 mV  0.5 mV
tt, 1.20 V, 27 C, passives bcs   1.10 ns  297 mV     64.1%   0.0 mV   0.117 ns  3.18    219 mV  0.5 mV
===============================  =======  =========  ======  =======  ========  ======  ======  =======

Every row of ``crossings.toml`` was met at every crossing, with no read
error and no wrong control level, and the differential stays inside the
150 to 350 mV design band. The highest leakage, 2.3 mV, is at ff, 1.08 V
and 125 C, the crossing of the 10 mV budget. Mismatch was not run at the
crossings.
