# Grolen

Grolen is a 256-bit single-port 6T SRAM macro on IHP SG13G2, organized as
32 words of 8 bits, for the line buffer of an automotive image sensor. It runs
from one supply between 1.08 and 1.32 V, from -40 to 125 C, at 100 MHz. Every
device is sg13_lv. A read is self-timed: eight bitcell copies on a replica
wordline, which passes the same decode stage, wire and gate load as a real
one, pull a replica bitline whose one skewed gate fires the latch-type
sense amplifiers, and a MARGIN pin adds 16 replica cells on a second
replica wordline to shorten the sense window for the production screen. The critical column (16 cells,
precharge, mux and sense amplifier) is drawn in `layout/column.py` and every
macro bench simulates it extracted. A March C- self-test controller in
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
from the second clean-clone CI run named in section 5 (commit 76a3864),
schematic with the drawn column extracted (capacitance only); the partner and replica columns use the drawn
pitch and the extracted capacitance. Corners are tt (1.20 V, 27 C), ss
(1.08 V, -40 C, passives wcs), ff (1.32 V, 125 C, passives bcs), sf (1.08 V,
-40 C) and fs (1.08 V, 125 C). Rows with both temperatures are run at -40
and 125 C at each corner as well. The model rows come from the read-margin
model with its parameters simulated at each corner, and the self-test rows
from logic simulation and the OpenROAD flow.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| access_time | at most 5 ns | 2.85 ns | ss, 1.08 V, -40 C | read bench |
| bitline_differential | at least 120 mV | 425 mV | sf, 1.08 V, 125 C | read bench |
| sense_offset (sigma of 40) | at most 15 mV | 8.17 mV | ff, 1.32 V, 125 C | sense_offset bench, schematic amplifier |
| read_snm (mean minus 3 sigma of 40) | at least 50 mV | 115.7 mV | fs, 1.08 V, 125 C | snm bench, schematic cell |
| margin_mode | 50 to 70% | 64.1 to 64.4% | tt, 1.20 V, 27 C | read bench |
| function_typical | 0 bit errors | 0 | tt, 1.20 V, 27 C | function bench |
| function | 0 bit errors | 0 at tt, ff, sf and fs; no value at ss (pending) | every corner | function bench |
| supply_power | at most 500 uW | 312 uW | tt, 1.20 V, 27 C | function bench |
| standby_current | at most 25 uA | 7.74 uA | ff, 1.32 V, 125 C | standby bench |
| startup | 0 errors | 0 at every corner | every corner | startup bench |
| model_agreement | at most 15% | 2.50% | ss, 1.08 V, -40 C | model bench: model against the extracted column |
| sampled_failure (stretch) | ratio 0.5 to 2 | 0.93 (Pf 0.227 importance-sampled, 0.245 from 49 of 200 reads) | tt, 1.20 V, 27 C | failure_check bench, schematic column |
| bist_bench | 0 failed checks | 0 | logic, no corner | bist bench, cocotb in Icarus around the macro model |
| bist_faults | 0 faults missed | 0 of 104 | logic, no corner | bist bench |
| bist_reset | 0 unknown outputs | 0 | logic, no corner | bist bench |
| flow_routing | 0 violations | 0 | routed controller | flow bench, OpenROAD-flow-scripts |
| flow_setup | slack at least 0 | 3.29 ns | slow, 1.08 V, 125 C, 5% derate | flow bench |
| flow_hold | slack at least 0 | 0.18 ns | fast, 1.32 V, -40 C, 5% derate | flow bench |
| differential_band (own) | 150 to 350 mV | 425 to 624 mV, missed | every corner | read bench, pending |
| margin_band (own) | 50 to 70% | 62.0 to 67.0% | every corner | read bench |
| start_pulse (own) | window at least twice the set time | 2.91 | fs, 1.08 V, -40 C | control bench |
| en_hold (own) | at most 0.2 ns | 0.177 ns | ss, 1.08 V, -40 C | control bench |
| control_sequence (own) | 0 wrong levels | 0 | every corner | control bench |
| replica_strength (own) | 5 to 9 | 6.76 to 8.41 | every corner | control bench |
| model_offset (own) | at most 10 mV | 6.90 mV | ff, 1.32 V, 125 C | model bench: Pelgrom coefficients and simulated sensitivities |
| column_differential (column.toml) | at least 150 mV | 245 mV | ss | column bench, extracted column |

The function bench now runs with its step capped at 50 ps at every corner
and the configuration's tolerance, and gave 0 bit errors at ss and at tt in
`signoff sim` runs after this CI run (85 CPU minutes each, design notes
8.1); with the former 0.1 ns cap it stopped with "timestep too small" at
ss. The design band of 150 to 350 mV is not reached after three
recorded attempts (design notes 5.1).

The drawn column passes the kit's DRC and LVS in `signoff/column.toml`
(SIGNOFF PASS), with an area of 403.2 um2 (4.90 by 82.29 um). Each of the
four planted faults is caught: the bitline via left out of the column
layout by LVS, the replica cells drifting from the bitcell's sizes by
replica_strength, the sense amplifier's cross-coupled pair back at minimum
size by the model's model_offset row, and the self-test controller taking
its failing address from the sequencer instead of the read by bist_faults.

## 3. Read-margin budget

The budget below is for the worst-pattern read of row 15 (15 cells holding
the opposite data), from the model bench of the run above, at the corner
with the smallest margin and at typical. The datasheet gives every corner.

| Term | tt, 1.20 V, 27 C | sf, 1.08 V, -40 C | Source |
|---|---|---|---|
| Window, wordline to SAE | 375 ps | 453 ps | model bench, reduced replica path |
| Bitline differential, model (extracted column) | 509 mV (513 mV) | 420 mV (422 mV) | model bench |
| Differential at the SA inputs, model (column) | 436 mV (419 mV) | 366 mV (348 mV) | model bench |
| Leakage of the 15 opposite cells | 0.003 mV | 0.000 mV | model bench (1.7 mV at ff, 125 C) |
| Sense-amplifier offset, sigma | 5.9 mV | 5.3 mV | model bench; 6.0 mV at tt in the 40-sample sense_offset bench |
| Read-current spread at the SA inputs, sigma | 11.7 mV | 13.6 mV | model bench |
| Input-referred noise, estimate from .noise | 1.5 mV rms | 1.3 mV rms | model bench |
| Margin at the SA inputs | 33.1 sigma | 24.9 sigma | model bench |
| Per-bit failure probability (log10), yield | -239, 1.000 | -136, 1.000 | model bench, Y = exp(-256 Pf) |

The noise is an estimate at the DC sensing bias, because ngspice has no
periodic noise analysis. A margin of more than 20 sigma means that random
read failures are not a concern; the yield rounds to 1 at every corner. In
a sense window short enough that reads fail often (SAE 66 ps after the
wordline), the model's importance-sampled Pf and 200 fixed-seed mismatch
runs of the schematic column agree within the stretch row's factor of 2.

## 4. Design documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | pins, operation, timing, characteristics at each corner, read-margin model, self-test controller, layout |
| `doc/design_review.rst` | failing cases found in the plan and in the first cut, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met while building, with cause and fix |
| `doc/column_layout.png` | the drawn column (`layout/plot.py`) |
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
| `make` | installs what is missing, regenerates the netlists and stimulus, draws the column, and runs the read bench and a 16-cycle write and read of the whole macro at tt through `signoff sim` (about 8 CPU minutes) |
| `make test` | installs what is missing, checks the generated netlists against the committed ones, draws the column, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` (this is what `.ci/run` calls) |

CI was run twice on clean clones at the end of this work. The first run, on
commit 0400954 and held to two cores (`taskset -c 0,1`) as on the smallest
machine that CI must serve, took 214 CPU minutes (212 user, 1 system) and
114 minutes of wall time. It ended SIGNOFF FAIL for the macro, because the
startup bench's ss ramp with CLK low stalled at 814 ns: the idle node set of
the other macro benches had been included in the startup deck as well
(design notes 5.12). The node set now stays out of that deck, which then ran
through at all five corners with `signoff sim`, and every other bench is
unchanged. The second run, on commit 76a3864 on eight cores, exited 0 after
38 minutes of wall time and 213 CPU minutes (212 user, 1 system): 264 tests
passed, SIGNOFF PASS for the column, and SIGNOFF OPEN for the macro with
only the rows of `signoff/pending` open. Startup gave 0 errors at every
corner, and every other figure was the same as in the first run. The figures
in sections 2 and 3 come from this run.

The table below gives, for the two-core run, the sum of the run times of
each bench's runs, taken from the times of the files in its run folders.
Two runs went at once, each on a core of its own, so these sums are close
to CPU time.

| Bench | Runs | Minutes (sum of run times) |
|---|---|---|
| function | 5 (ss stopped at 325 ns) | 110.9 |
| startup | 5 (ss stopped at 814 ns) | 38.6 |
| read | 11 | 18.4 |
| control | 10 | 11.6 |
| failure_check | 1 (200 samples) | 9.6 |
| sense_offset | 200 | 5.5 |
| flow | 1 | 3.4 |
| model | 5 | 1.9 |
| snm | 200 | 1.6 |
| standby | 5 | 1.2 |
| bist | 1 | 0.1 |
| planted faults (replica, model and controller rows rerun) | 16 | about 9, the total less the benches |
| pip, netlist check, layout, pytest, column configuration | | about 1.5 |

That is 214 CPU minutes against the 200 of the plan, so `cpu_budget`
stays in `signoff/pending`. The two-core run still finished inside the
120 minutes that CI allows, with 6 to spare. The function bench alone takes
111 minutes: about 25.6 a run, set by its 0.1 ns step limit over 1.45 us
(84,832 iterations at tt, 18 ms each, almost all of it in the device
models), against a target of 20. Tolerances, bypass and the solver did not
change its iterations (design notes 5.11).

Other targets: `make tables` sweeps the gm/ID and inverter delay tables in
`tables/`, `make netlists` rewrites the generated column, array, replica
cell and stimulus files, `make nodeset` writes the idle node set of the
whole-macro benches again, and `make layout` draws the column. The
datasheet's plots are made by `python3 doc/plots.py
build/signoff/grolen/spec` after a `make test`.
