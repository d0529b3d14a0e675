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

RESULTS_TABLE

## 3. Set-up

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

Other targets: `make tables` sweeps the gm/ID and inverter delay tables in
`tables/`, and `make netlists` rewrites the generated column, array and
stimulus files.
