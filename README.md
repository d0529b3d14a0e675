# Grolen

Grolen is a 256-bit single-port 6T SRAM macro on IHP SG13G2, organized as
32 words of 8 bits, for the line buffer of an automotive image sensor. It runs
from one supply between 1.08 and 1.32 V, from -40 to 125 C, at 100 MHz. Every
device is sg13_lv. A read is self-timed: eight bitcell copies on a replica
wordline, which passes the same decode stage, wire and gate load as a real
one, pull a replica bitline whose one skewed gate fires the latch-type
sense amplifiers, and a MARGIN pin adds 16 replica cells on a second
replica wordline to shorten the sense window for the production screen. The critical column (16 cells,
precharge, mux and sense amplifier) is drawn in `layout/column.py`, the
wordline driver and the row decoder in `layout/periphery.py`. Every macro
bench simulates the column and the wordline driver extracted; the row
decoder passes DRC, LVS and its own rows drawn, and the macro benches
simulate its schematic with the drawn line loads (section 2). A March C- self-test controller in
SystemVerilog (`bist/grolen_bist.sv`) drives the macro's inputs and checks
its outputs, and a Python read-margin model (`grolen/model.py`) turns the
simulated margin terms at each corner into a per-bit failure probability
and the yield Y = exp(-N Pf), N = 256.

## 1. Block diagram

The diagram shows the signal flow for one bit.

```
        A[4:1]        A[0]   EN  WE  MARGIN       D[b]
          |             |     |   |    |            |
   +------v------+  +---v-----v---v----v----+  +----v---------+
   | input       |  | control: start latch, |  | input        |
   | registers   |  | precharge, wordline   |  | register     |
   +------+------+  | enable, replica, SAE  |  +----+---------+
          |         +---+-------+-------+---+       |
   +------v------+      |PRE_N  |SEL    |SAE   +----v---------+
   | row decoder |      |       |       |      | write driver |
   | + wordline  |  +---v-------v-------v---+  +----+---------+
   |   drivers   |  | column: 16 cells,     |       | WD/WDB
   +------+------+  | precharge, 2:1 mux,   |<------+
          |         | sense amplifier       |<-- partner column:
          | WL[15:0]+-----------+-----------+    16 cells, precharge
          +-------> 16 x 16 array + replica column
                                | SO/SOB
                         +------v-------+
                         | output latch +--> Q[b]
                         +--------------+
```

The self-test controller sits in front of the macro's inputs.

```
   en, we, address, data --->+-------------------------+  EN, WE, A, D
                             | grolen_bist: March C-,  +--------------> macro
   bist_start -------------->| 4 backgrounds, input    |
                             | mux, compare            |<-------------- Q
   bist_done, bist_fail, <---+-------------------------+
   first failing address and background
```

## 2. Results

The table gives each row of the specification, and the project's own rows,
with the worst figure over the corners that the row covers. Figures come
from the clean-clone CI run named in section 5 (commit e834a94), on the
schematic macro with the drawn column and wordline driver extracted
(capacitance only) and the decoder's schematic with its drawn line loads; the
partner and replica columns use the drawn pitch and the extracted
capacitance. Corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C, passives
wcs), ff (1.32 V, 125 C, passives bcs), sf (1.08 V, -40 C) and fs (1.08 V,
125 C). Rows with both temperatures are run at -40 and 125 C at each corner
as well. The model rows come from the read-margin model with its
parameters simulated at each corner, and the self-test rows from logic
simulation and the OpenROAD flow.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| access_time | at most 5 ns | 1.82 ns | ss, 1.08 V, -40 C | read bench |
| bitline_differential | at least 120 mV | 229 mV | sf, 1.08 V, 125 C | read bench |
| sense_offset (sigma of 40) | at most 15 mV | 11.8 mV | ff, 1.32 V, 125 C | sense_offset bench, schematic amplifier |
| read_snm (mean minus 3 sigma of 40) | at least 50 mV | 115.7 mV | fs, 1.08 V, 125 C | snm bench, schematic cell |
| margin_mode | 50 to 70% | 63.3 to 63.4% | tt, 1.20 V, 27 C | read bench |
| function_typical | 0 bit errors | 0 | tt, 1.20 V, 27 C | function bench |
| function | 0 bit errors | 0 at every corner | every corner | function bench |
| supply_power | at most 500 uW | 315 uW | tt, 1.20 V, 27 C | function bench |
| standby_current | at most 25 uA | 8.50 uA | ff, 1.32 V, 125 C | standby bench |
| startup | 0 errors | 0 at every corner | every corner | startup bench, one-bit slice |
| model_agreement | at most 15% | 5.20% | sf, 1.08 V, -40 C | model bench: model against its extracted column deck |
| sampled_failure (stretch) | ratio 0.5 to 2 | 1.17 (95% interval 0.97 to 1.37) | tt, 1.20 V, 27 C | failure_check bench, 200 plain and 200 importance-weighted runs of the schematic column |
| bist_bench | 0 failed checks | 0 | logic, no corner | bist bench, cocotb in Icarus around the macro model |
| bist_faults | 0 faults missed | 0 of 672 (104 seeded, 560 listed, 8 unknown reads) | logic, no corner | bist bench |
| bist_reset | 0 unknown outputs | 0 | logic, no corner | bist bench |
| flow_routing | 0 violations | 0 | routed controller | flow bench, OpenROAD-flow-scripts |
| flow_setup | slack at least 0 | 3.33 ns, worst of slow and fast | slow, 1.08 V, 125 C, 5% derate | flow bench, kit Liberty |
| flow_hold | slack at least 0 | 0.18 ns, worst of slow and fast | fast, 1.32 V, -40 C, 5% derate | flow bench, kit Liberty |
| differential_band (own) | 150 to 350 mV | 229 to 337 mV | every corner | read bench |
| margin_band (own) | 50 to 70% | 59.6 to 66.0% | every corner | read bench |
| replica_share (own) | at least 0.5 | 0.61 to 0.68 | every corner | read bench |
| replica_share_typical (own) | 0.55 to 0.65 | 0.632 | tt, 1.20 V, 27 C | read bench |
| replica_kick (own) | at most 10% | 3.5 to 5.1% | every corner | control bench, armed copy with its output held |
| start_pulse (own) | window at least twice the set time | 2.64 | fs, 1.08 V, -40 C | control bench |
| en_hold (own) | at most 0.2 ns | 0.187 ns | ss, 1.08 V, -40 C | control bench |
| control_sequence (own) | 0 wrong levels | 0 | every corner | control bench |
| wordline_enable (own) | at most 100 ps after the register's clock-to-Q | 77 ps | ss, 1.08 V, -40 C | control bench |
| replica_strength (own) | 5 to 9 | 5.66 to 6.88 | every corner | control bench |
| write_margin (own, mean minus 3 sigma of 40) | at least 10% of VDD | 35.7% | tt, 1.20 V, -40 C | write_margin bench, schematic cell |
| write_flip_share (own) | at most 0.5 | 0.16 | ss, 1.08 V, -40 C | write_time bench, extracted column |
| model_offset (own) | at most 10 mV | 11.1 mV at ff, missed (pending) | ff, 1.32 V, 125 C | model bench: Pelgrom coefficients and simulated sensitivities |
| column_differential (column.toml) | at least 150 mV | 256 mV | ss | column bench, extracted column |
| sense_resolve (column.toml, own) | at most 200 ps | 257 ps, missed (pending) | ss, 1.08 V, -40 C | column_resolve bench, extracted amplifier |
| systematic_offset (column.toml, own) | -2 to 2 mV | 0.41 mV | tt | column_offset bench, extracted amplifier |
| wordline_rise (wordline_driver.toml, own) | at most 0.15 ns | 0.094 ns | ss, 1.08 V, 125 C | wordline_rise bench, extracted driver into 16 cells and the array wire |
| decoder_delay (row_decoder.toml, own) | at most 0.3 ns | 0.268 ns | ss, 1.08 V, -40 C | decoder_delay bench, extracted decoder, rows 0, 5, 10 and 15 |
| replica_lead (row_decoder.toml, own) | -10 to 10 ps | 3.5 ps | ss, 1.08 V, -40 C | decoder_delay bench, RWLB against the selected WLB in the same access |

The read is timed by the replica: the bitline has moved 61 to 67% of its
differential at SAE when the replica bitline trips (replica_share), and
the differential at SAE stays inside the 150 to 350 mV design band at
every corner and both temperatures. The stage times are in the datasheet,
section 4. Two own rows, the CPU budget, one planted fault and the drawn
decoder in the macro are open in `signoff/pending`. The extracted
amplifier resolves 100 mV in 257 ps at ss, where the schematic takes
200 ps, because its risers load each internal node with 9 to 11 fF (design
notes 5.13). The shorter amplifier devices raised the offset at ff to
11.8 mV in 40 samples (limit 15), and the model's 11.1 mV misses its own
10 mV row, so the planted minimum-size latch is no longer told apart by
that row (design notes 5.14). The importance-sampled failure probability
simulates every one of its samples on the schematic column, and agrees
with the 200 plain mismatch runs (datasheet, section 6).

The drawn column passes the kit's DRC and LVS in `signoff/column.toml`
with an area of 403.2 um2 (4.90 by 82.29 um). The wordline driver (50.8 um2,
one 2.73 um row high) and the row decoder (24.19 by 49.50 um, 1197.4 um2)
pass DRC, LVS and their own rows in `signoff/wordline_driver.toml` and
`signoff/row_decoder.toml`. Every macro bench simulates the driver
extracted. The decoder is simulated as its schematic with the drawn line
loads, as the specification's access row sets: with the drawn decoder in
the macro, the address registers, which drive 4 to 9 fF of drawn input
line each, reach it after WLEN at ss, and margin mode rises to 71 to 75%
of normal (design notes 10.3, `signoff/pending`). The planted faults are
run in each CI run: the bitline via left out of the column layout is
caught by LVS, the replica cells drifting from the bitcell's sizes by
replica_strength, and the self-test controller taking its failing address
from the sequencer instead of the read, or comparing Q with logical
inequality so that an unknown read passes, by bist_faults. The sense
amplifier's cross-coupled pair at minimum size is listed in
`signoff/pending`, as above.

## 3. Read-margin budget

The budget below is for the worst-pattern read of row 15 (15 cells holding
the opposite data), from the model bench of the run above, at the corner
with the smallest margin and at typical. The datasheet gives every corner.

| Term | tt, 1.20 V, 27 C | sf, 1.08 V, -40 C | Source |
|---|---|---|---|
| Wordline to SAE, model (column deck) | 234 ps (236 ps) | 273 ps (276 ps) | model bench, predicted from the replica |
| Bitline differential, model (extracted column deck) | 315 mV (328 mV) | 247 mV (261 mV) | model bench |
| Differential at the SA inputs, model (column deck) | 282 mV (300 mV) | 225 mV (240 mV) | model bench |
| Leakage of the 15 opposite cells, high line from precharge release | 0.004 mV | 0.000 mV | model bench (2.1 mV at ff, 125 C) |
| Sense-amplifier offset, sigma | 8.4 mV | 7.5 mV | model bench; 8.5 mV at tt in the 40-sample sense_offset bench |
| Read-current spread at the SA inputs, sigma | 9.5 mV | 10.3 mV | model bench |
| Input-referred noise, estimate from .noise | 1.4 mV rms | 1.4 mV rms | model bench |
| Margin at the SA inputs | 22.0 sigma | 17.5 sigma | model bench |
| Per-bit failure probability (log10), yield | -107, 1.000 | -68, 1.000 | model bench, Y = exp(-256 Pf) |

The noise is an estimate at the DC sensing bias, because ngspice has no
periodic noise analysis. A margin of more than 17 sigma means that random
read failures are not a concern; the yield rounds to 1 at every corner.
Margin mode fails a cell whose read current is below 30% of nominal at tt,
while a normal read fails only below 17% (model bench), so the production
screen removes the cells between the two.

## 4. Design documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | pins, operation, timing, characteristics at each corner, read-margin model, self-test controller, layout |
| `doc/design_review.rst` | failing cases found in the plan and in the first cut, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met while building, with cause and fix |
| `doc/column_layout.png` | the drawn column (`layout/plot.py`) |
| `doc/periphery_layout.png` | the drawn row decoder with a wordline driver on each row (`layout/plot.py` on `build/layout/periphery.gds`, `-rd width=820 -rd height=680 -rd rotate=0`) |
| `doc/read_corners.png`, `doc/butterfly.png`, `doc/offset_histogram.png` | datasheet plots from the CI run (`doc/plots.py`) |
| `bist/` | self-test controller, its cocotb bench and its OpenROAD flow script |
| `tables/` | gm/ID, current density, ft and inverter delay tables (generated by `grolen/tables.py`) |

## 5. Set-up

The project needs, from the machine: ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout, Magic and Netgen (which `signoff` runs for DRC, LVS
and extraction), Icarus Verilog 13, Yosys, OpenROAD with
OpenROAD-flow-scripts and its ihp-sg13g2 platform under `$FLOW_HOME`, and
the sign-off command `signoff`; from PyPI (`requirements.txt`): NumPy,
pytest, gdstk, cocotb 2.1.0 and Matplotlib. `.ci/run` installs what apt or
pip can give and stops with a message where a machine tool is missing. The
flow's `make lvs` fails as installed and is not used. `signoff` is the
project's sign-off tool. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | installs what is missing, regenerates the netlists and stimulus, draws the column and the periphery, and runs the read bench and a 16-cycle write and read of the whole macro at tt through `signoff sim` (about 8 CPU minutes) |
| `make test` | installs what is missing, checks the generated netlists against the committed ones, draws and extracts the column, the wordline driver and the row decoder, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` (this is what `.ci/run` calls) |

CI was run on a clean clone of commit e834a94 at the end of this work, on
eight cores with an empty HOME. It exited 0 after 58 minutes of wall
time and 337 CPU minutes (335 user, 1.9 system): 493 tests passed and 2
listed misses were recorded, and `signoff run` ended SIGNOFF OPEN for the
column and for the macro, with only the rows of `signoff/pending` open, and
SIGNOFF PASS for the wordline driver and the row decoder. The commits
after it change documents, a plot and the pending reasons, and the
failure check's fitted devices now share the alter writer of the others;
that bench alone was run again at tt with `signoff sim` and gave the same
figures (pf_ratio 1.1695). They were not put through a whole CI run. The
figures in sections 2 and 3 and in the datasheet come from this run.

The table below gives, for that run, the sum of the run times of each
bench's runs, taken from the times of the files in its run folders. Each
ngspice run has one thread, so these sums are close to CPU time.

| Bench | Runs | Minutes (sum of run times) |
|---|---|---|
| function | 5 | 187.3 |
| read | 11 | 37.5 |
| control | 10 | 18.5 |
| sense_offset | 200 | 18.3 |
| planted faults (replica, model and two controller rows rerun) | 4 | 15.1 |
| startup (one-bit slice) | 5 | 15.1 |
| failure_check | 1 (200 plain and 200 importance samples) | 14.8 |
| model | 5 | 4.1 |
| decoder_delay (row_decoder.toml) | 6 | 2.9 |
| snm | 200 | 2.3 |
| flow | 1 | 1.6 |
| standby | 5 | 1.6 |
| write_time | 2 | 1.6 |
| bist | 1 | 1.4 |
| write_margin | 80 | 0.9 |
| wordline_rise (wordline_driver.toml) | 6 | 0.4 |
| column configuration | 7 | 0.4 |
| pip, netlist check, drawing, extraction, pytest | | about 13, the total less the benches |

That is 337 CPU minutes against the 200 of the plan, so `cpu_budget`
stays in `signoff/pending`. The function bench alone takes about 187: a
50 ps step limit, the one setting that runs through at every corner,
makes about 26,000 of its 29,000 time points over the 1.3 us of its 130
cycles (design notes 8.1). The function runs took 7% longer than in the
earlier clean-clone run, which simulated the schematic wordline driver.
The startup bench on the one-bit slice takes
15 minutes against 38.6 on the whole macro, and the read bench runs at
the configuration's tolerance (design notes 6.6).

Other targets: `make tables` sweeps the gm/ID and inverter delay tables in
`tables/`, `make netlists` rewrites the generated column, array, replica
cell and stimulus files, `make nodeset` writes the idle node set of the
whole-macro benches again, and `make layout` draws the column, the wordline driver and the row decoder. The
datasheet's plots are made by `python3 doc/plots.py
build/signoff/grolen/spec` after a `make test`.
