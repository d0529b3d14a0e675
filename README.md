# Grolen

Grolen is a 256-bit single-port 6T SRAM macro on IHP SG13G2, organized as
32 words of 8 bits, for the line buffer of an automotive image sensor. It runs
from one supply between 1.08 and 1.32 V, from -40 to 125 C, at 100 MHz. Every
device is sg13_lv. A read is self-timed: a replica column of bitcell copies,
on a replica wordline that passes the same decode stage, wire and gate load
as a real one, fires latch-type sense amplifiers, and a MARGIN pin shortens
the sense window for the production screen. The critical column (16 cells,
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
from the clean-clone CI run of this checkout (`.ci/run`, 249 CPU minutes,
40 minutes on 8 cores), schematic with the drawn column extracted (capacitance only); the
partner and replica columns use the drawn pitch and the extracted
capacitance. Corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C, passives
wcs), ff (1.32 V, 125 C, passives bcs), sf (1.08 V, -40 C) and fs (1.08 V,
125 C). Rows with both temperatures are run at -40 and 125 C at each corner
as well.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| access_time | at most 5 ns | 2.85 ns | ss process, 1.08 V, -40 C | read bench |
| bitline_differential | at least 120 mV | 425 mV | sf process, 1.08 V, 125 C | read bench |
| sense_offset (sigma of 40) | at most 15 mV | 8.17 mV | ff, 1.32 V, 125 C | sense_offset bench, schematic amplifier |
| read_snm (mean minus 3 sigma of 40) | at least 50 mV | 115.7 mV | fs, 1.08 V, 125 C | snm bench, schematic cell |
| margin_mode | 50 to 70% | 64.1 to 64.4% | tt, 1.20 V, 27 C | read bench |
| function_typical | 0 bit errors | 0 | tt, 1.20 V, 27 C | function bench, clean-clone CI run |
| function | 0 bit errors | 0 at tt, ff, sf and fs; no value at ss (pending) | every corner | function bench, clean-clone CI run |
| supply_power | at most 500 uW | 312 uW | tt, 1.20 V, 27 C | function bench, clean-clone CI run |
| standby_current | at most 25 uA | 7.74 uA | ff, 1.32 V, 125 C | standby bench |
| startup | 0 errors | 0 at every corner | every corner | startup bench, clean-clone CI run |
| model_agreement | at most 15% | not built | | pending |
| sampled_failure (stretch) | ratio 0.5 to 2 | not built | | pending |
| bist_bench, bist_faults, bist_reset | 0 | not built | | pending |
| flow_routing, flow_setup, flow_hold | 0 violations, slack at least 0 | not built | | pending |
| differential_band (own) | 150 to 350 mV | 425 to 624 mV, missed | every corner | read bench, pending |
| margin_band (own) | 50 to 70% | 62.0 to 67.0% | every corner | read bench |
| start_pulse (own) | window at least twice the set time | 2.91 | fs, 1.08 V, -40 C | control bench |
| en_hold (own) | at most 0.2 ns | 0.177 ns | ss, 1.08 V, -40 C | control bench |
| control_sequence (own) | 0 wrong levels | 0 | every corner | control bench |
| replica_strength (own) | 5 to 9 | 6.76 to 8.41 | every corner | control bench |
| column_differential (column.toml) | at least 150 mV | 245 mV | ss | column bench, extracted column |

The function bench runs with its step capped at 0.1 ns and stops with
"timestep too small" at ss (325 ns), after an accepted 0.1 ns step across a
transition of the control; a 50 ps cap runs through that point but costs
about 30% more CPU, which the budget below does not hold, so the row at ss
stands in `signoff/pending` (design notes 5.11). The startup bench, with a
0.5 ns cap in its supply ramps, a 50 ps cap in its forced cases and the
forced cases started from their .ic levels, runs through at every corner.
The design band of 150 to 350 mV is not reached after three recorded
attempts (design notes 5.1).

The drawn column passes the kit's DRC and LVS in `signoff/column.toml`
(SIGNOFF PASS), with an area of 396.5 um2 (4.90 by 80.91 um), and its
planted via fault is caught by LVS. The planted replica-size fault is
caught by the replica_strength row.

## 3. Read-margin budget

The budget below is for the worst-pattern read of row 15 (15 cells holding
the opposite data), from the run above unless a line says otherwise.

| Term | tt, 1.20 V, 27 C | ff, 1.32 V, 125 C | Run |
|---|---|---|---|
| Differential at SAE | 561 mV | 550 mV | read bench |
| Leakage of the 15 opposite cells (uniform read less worst read) | 0 mV | 7.2 mV | read bench |
| Sense-amplifier offset, 6 sigma | 36 mV (sigma 6.0 mV) | 49 mV (sigma 8.2 mV) | sense_offset bench, 40 samples |
| Input-referred noise, estimate from .noise | 1.3 mV rms | 1.4 mV rms | sense_noise bench, signoff sim, outside CI |
| Margin left above 6 sigma of offset | 525 mV | 501 mV | difference of the lines above |

The leakage is already inside the measured differential. The noise figure
is an estimate at a DC bias near the start of integration, because ngspice
has no periodic noise analysis. The model that turns these terms into a
failure probability and yield is not built yet.

## 4. Design documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | pins, operation, characteristics, margin budget, layout |
| `doc/design_review.rst` | failing cases found in the plan and in the first cut, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met while building, with cause and fix |
| `doc/column_layout.png` | the drawn column (`layout/plot.py`) |
| `tables/` | gm/ID, current density, ft and inverter delay tables (generated by `grolen/tables.py`) |

## 5. Set-up

The project needs the machine's ngspice 45, KLayout and Magic, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, pytest and gdstk (from
PyPI, `requirements.txt`), and the sign-off command `signoff`. `signoff` is
the project's sign-off tool. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | installs what is missing, regenerates the netlists and stimulus, draws the column, and runs the read bench and a 16-cycle write and read of the whole macro at tt through `signoff sim` (about 13 CPU minutes) |
| `make test` | installs what is missing, checks the generated netlists against the committed ones, draws the column, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` (this is what `.ci/run` calls) |

The table below gives, for the clean-clone CI run of this checkout (40
minutes on 8 cores, exit 0, SIGNOFF PASS for the column and SIGNOFF OPEN
for the macro), the sum of the run times of each bench's runs, taken from
the times of the files in its run folders. Every ngspice run uses one
thread, and eight ran at once on the eight cores, so these are close to CPU
time. The whole of `.ci/run`, timed with `time`, took 248 CPU minutes of
user time and 1 of system time.

| Bench | Runs | Minutes (sum of run times) |
|---|---|---|
| function | 5 (ss stopped at 325 ns) | 132 |
| startup | 5 | 64 |
| read | 11 | 38 |
| sense_offset | 200 | 10 |
| control | 10 | 9 |
| standby | 5 | 6 |
| snm | 200 | 3 |
| replica fault (control at every corner) | 10 | 2 |
| column configuration, DRC, LVS, extraction, fault | | 0.4 |

That is more than the 200 CPU minutes of the plan, so a 2-core machine
would take about 125 minutes, more than the 120 that CI allows. The
function bench alone takes 26 minutes a run against its target of 20, and
the startup bench 13 against 4, since its step caps (design notes 5.11)
made all five corners run to the end. The item stands in `signoff/pending`
as cpu_budget.

Other targets: `make tables` sweeps the gm/ID and inverter delay tables in
`tables/`, `make netlists` rewrites the generated column, array, replica
cell and stimulus files, and `make layout` draws the column.
