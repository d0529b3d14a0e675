# Grolen

Grolen is a 256-bit single-port 6T SRAM macro on IHP SG13G2, organized as
32 words of 8 bits, for the line buffer of an automotive image sensor. It runs
from one supply between 1.08 and 1.32 V, from -40 to 125 C, at 100 MHz. Every
device is sg13_lv. A read is self-timed: a replica column fires latch-type
sense amplifiers, and a MARGIN pin shortens the sense window for the
production screen. The read margin is budgeted against sense-amplifier offset
and against the leakage of the 15 unselected cells of a bitline, all holding
the opposite data.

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

## 2. Results

The table gives each row of the specification with its limit and its worst
figure over the corners that the row covers. Every figure comes from a
schematic simulation (junction areas and estimated wire loads, no extracted
layout yet) in the CI run of `signoff run signoff/grolen.toml` on a clean
clone, except where a row says otherwise. Corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V,
125 C), sf (1.08 V, -40 C) and fs (1.08 V, 125 C), and the read rows are run
at -40 and 125 C at each of them.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| access_time | at most 5 ns | 2.13 ns | ss, 125 C | schematic, read bench |
| bitline_differential | at least 120 mV | 494 mV | sf, 125 C | schematic, read bench |
| sense_offset (sigma of 40) | at most 15 mV | 11.3 mV | ff | schematic, sense_offset bench |
| read_snm (mean minus 3 sigma of 40) | at least 50 mV | 116 mV | fs | schematic, snm bench |
| margin_mode | 50 to 70% | 50.1% | tt | schematic, read bench |
| function_typical | 0 bit errors | 0 | tt | schematic, function bench |
| function | 0 bit errors | 0 at tt, ss, ff and sf; no value at fs (pending) | every corner | schematic, function bench |
| supply_power | at most 500 uW | 228 uW | tt | schematic, function bench |
| standby_current | at most 25 uA | 7.0 uA | ff | schematic, standby bench |
| startup | 0 errors | 0 at ss, ff and fs; no value at tt and sf (pending) | every corner | schematic, startup bench |
| model_agreement | at most 15% | not built | | pending |
| sampled_failure (stretch) | ratio 0.5 to 2 | not built | | pending |
| bist_bench, bist_faults, bist_reset | 0 | not built | | pending |
| flow_routing, flow_setup, flow_hold | 0 violations, slack at least 0 | not built | | pending |

"No value" means that ngspice stopped with "timestep too small" at that
corner, so the row stands in `signoff/pending` with its best figure. The
critical column is not drawn yet, so no row is judged on an extracted
layout. The model, the self-test controller, the drawn column and the
planted faults are listed in `signoff/pending`, which CI prints.

## 3. Read-margin budget

The read margin at typical (tt, 1.2 V, 27 C) is budgeted term by term below,
from schematic runs of the read bench (worst bitline pattern, row 15 of the
even columns with the 15 other cells holding the opposite data) and of the
sense_offset bench (40 mismatch samples).

| Term | Figure | Run that made it |
|---|---|---|
| Differential at SAE, 15 cells holding the opposite data | 674 mV | read bench, tt, schematic |
| Droop of the other bitline from wordline rise to SAE (leakage of the 15 opposite cells and wordline coupling) | -3 mV (a small rise), already inside the differential above | read bench, tt, schematic |
| Sense-amplifier offset, 6 sigma (sigma 8.9 mV over 40 samples) | 53 mV | sense_offset bench, tt, schematic |
| Margin left above 6 sigma of offset | 621 mV | difference of the first and third lines |

At the corner with the smallest differential (sf, 1.08 V, 125 C) the
differential is 494 mV and 6 sigma of offset is 47 mV. The droop term is
small against the rest at every corner because a 16-cell bitline leaks
little over the 0.3 ns sense window. Noise has no figure yet, since the
.noise estimate is not run.

## 4. Design documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | pins, operation and characteristics |
| `doc/design_review.rst` | failing cases found in the plan, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met while building, with cause and fix |
| `tables/` | gm/ID, current density, ft and inverter delay tables (generated by `grolen/tables.py`) |

## 5. Set-up

The project needs the machine's ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command
`signoff`. `signoff` is the project's sign-off tool. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | installs what is missing, regenerates the netlists and stimulus, and runs the function and read benches of the whole macro at the typical corner through `signoff sim`, printing their results |
| `make test` | installs what is missing, checks the generated netlists against the committed ones, runs the tests of the measurement code, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` (this is what `.ci/run` calls) |

The CI run on a clean clone that made the figures above took about 52
minutes on 8 cores, 46 of them in the sign-off's spec check, where the five
function runs (about 45 minutes each with gear integration) set the pace.
On a 2-core machine the same work, about 280 CPU minutes, would take
about 140 minutes, over the 120 minutes that CI allows, so the function
bench's run time is the first thing to bring down.

Other targets: `make tables` sweeps the gm/ID and inverter delay tables in
`tables/`, and `make netlists` rewrites the generated column, array and
stimulus files.
