Grolen design review
====================

1. Result
---------

Before design work the plan was read against the specification alone, and
a second reading of the plan added one more case. The table below gives each failing case, its severity, the fix or the
reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Margin mode made by doubling the replica's k reaches only 80 to 86%
       of the normal differential, because the fixed detector and SAE
       buffer delay (about 0.1 ns at 2 to 5 mV/ps) does not scale with k.
     - high
     - MARGIN bypasses a delay segment between the replica detector and
       the SAE buffer. k stays at 3.
     - margin_mode row (read bench, tt), which also prints the replica and
       fixed parts of the wordline-to-SAE time
   * - R2
     - Level-sensitive input latches reopen on the falling clock edge while
       a wordline is still open at ss, so a new address or data corrupts two
       words.
     - high
     - Every input is taken by an edge-triggered master-slave flip-flop.
     - function and function_typical rows: 1.5 ns clock high phase, inputs
       moving 0.3 ns after the falling edge, at every corner
   * - R3
     - A supply ramp from all nodes at 0 V powers each control latch up in
       one state only. The other state opens a wordline over unprecharged
       bitlines and is never simulated.
     - medium
     - The control self-resets from any state to idle within 20 ns with no
       clock edge.
     - startup row: ramps with CLK low and high, and each latch state
       forced by .ic
   * - R4
     - A circuit fault caught by the function bench reruns five 15-minute
       runs, which puts CI over its 120-minute limit on two cores.
     - high on 2 cores
     - Circuit faults are to be caught by short rows (margin_mode, model,
       snm). One 16-cycle whole-macro run was timed before the function
       bench was fixed: 9 min 53 s with gear at reltol 1e-4, 3 min 56 s
       with trapezoidal integration at 1e-3 (tt). The whole function run
       takes about 30 min, twice the plan, so a function fault is still
       out of budget on two cores.
     - CI wall time, recorded in the README with the run that made it
   * - R5
     - The 180 mV differential figure was the replica share alone, and the
       bitline capacitance left out the sense-amplifier input.
     - medium
     - The expected differential is 300 to 700 mV on a 10 to 16 fF bitline
       (mux and SA input included). 180 mV stays as the design floor.
     - model_agreement row (the model is not built yet, so the row is
       pending)
   * - S1
     - No bench clocks the macro with EN low. A control that gates its
       clock pulse with the registered EN still shows the old EN for about
       0.2 ns after the edge, so an EN-low cycle right after an active one
       writes its data, and every row still passes.
     - high
     - EN is not registered. It enters the start latch's set gate together
       with CLK, for a set pulse that ends when the latch holds itself
       (start_b low), so an EN-low edge starts nothing and EN need be held
       only for the latch's set time, at most 0.2 ns (control bench).
     - function rows: EN-low cycles with WE high and opposite data follow
       active writes and reads of four words, and any change of Q or of a
       stored word is a bit error. control bench: an EN-low cycle after a
       write must move no control line (control_sequence), and the en_hold
       and start_pulse rows

2. Review of the first cut
--------------------------

The first cut was reviewed from its netlists, its waveforms, its
measurement code and the CI run on a clean clone. The table gives each
fault found, its severity, the fix and the test or run that covers it.
Figures after the fix are schematic with the drawn column extracted
(capacitance only), from the whole run named in section 2 of the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 33 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The replica's pull-down cells copied an earlier bitcell and gave 4.4
       to 5 times the cell current, its wordline skipped the predecoder,
       had no resistance and two thirds of the gate load, and led the real
       wordline by 0.12 ns. RDONE rose 5 to 30 ps after the wordline, and
       200 to 430 ps of logic set the sense time.
     - high
     - The replica cells are generated from ``cells/bitcell.spice`` into
       ``cells/replica_cell.spice`` (the bitcell with QB as a port), and CI
       regenerates and compares them. Ten pull-down cells sit at the far
       end of a replica bitline with the wire, precharge, mux and sense
       amplifier of a real one. The replica wordline leaves WLEN through a
       copy of the predecoder and row NAND2, a wordline driver and a wire
       of 16 pitches loaded by the access gates of 16 cells. The fixed part
       after the detector is still longer than the planned 100 ps, so the
       own differential_band row (150 to 350 mV) stays open, with its
       three attempts in the design notes.
     - read bench: replica_ns, fixed_ns and wordline_lead_ns, timed from
       the far end of the replica wordline; differential_band row (open)
   * - D2
     - margin_mode was 50.1% against its 50% floor, and moved by 4 points
       between integration methods because the read window had no step
       limit.
     - high
     - The bypassed segment is sized on the pull time of the real bitline
       (long-L first stage), and a PWL source with corners every 20 ps caps
       the step near 5 ps through each sense window.
     - margin_mode row at tt; own margin_band row at every corner and both
       temperatures
   * - D3
     - The start latch's set pulse outlasted the latch by 6 to 20 ps, and by
       -0.3 ps at ff. EN was not registered, so the datasheet's EN hold was
       the whole pulse.
     - high
     - The set pulse ends on the latch's acknowledgement (start_b), inside a
       window of five stages that is at least twice the set time. The latch
       pair is kept light and a two-stage buffer carries start. S1 is
       corrected.
     - control bench: start_pulse (window over set time, at least 2) and
       en_hold (at most 0.2 ns) at every corner and both temperatures
   * - D4
     - The whole-macro decks ramped an ideal supply in 0.1 ns from 0 V with
       uic, and about 300 bistable nodes resolved at once. Function at fs
       and startup at tt and sf stopped with "timestep too small".
     - high
     - Read, function and standby start from an operating point at full
       supply, with .ic on every cell, register, output latch and control
       latch (``grolen/stimulus.py``); the forced startup cases start at
       full supply from the same .ic levels (uic). Replica and load cells
       have a fixed state by their ties. Decks set a maximum step: 0.1 ns in
       the function bench, 1 ns in the startup ramps and 0.1 ns in the
       forced startup cases, which run on KLU. The function bench still
       stops at ss (325 ns);
       a 50 ps step removes that stall but does not fit the CPU budget
       (``doc/design_notes.rst`` 5.11), so it stays in ``signoff/pending``.
     - function and startup rows at every corner
   * - D5
     - ``snm_butterfly`` took each lobe over the whole overlap of the
       curves. A monostable pair gave 144 mV instead of 0.
     - high
     - Each lobe is bounded by the crossings of the rotated curves, and
       fewer than three crossings give 0.
     - tests/test_measure.py: curves short of the rails, monostable pair,
       skewed pair in both orders, coarse grid
   * - D6
     - ``grolen/post.py`` had no tests.
     - high
     - Tests on small wrdata cases written by ``tests/cases/make_cases.py``.
     - tests/test_post.py: one wrong bit, mid-level Q, truncated file,
       missing clock edge, known power, every worst pick in both orders,
       clock-to-Q wrong-way check
   * - D7
     - The EN-low guard rewrote the checkerboard into four words before the
       read-back, and 34 of 68 reads expected the byte of the read before.
     - medium
     - Guard writes keep the inverse, and the read order alternates 55 and
       AA, so every read differs from the one before in every bit.
     - tests/test_stimulus.py; function rows
   * - D8
     - ``leak_mv`` was not leakage, and both bitlines floated about 150 mV
       above VDD before the wordline.
     - medium
     - leak_mv is the row 15 read with every cell of the column holding the
       same value, less the worst-pattern read. The select glitch of D9 was
       one cause of the overshoot and is gone. What is left before the
       wordline is common to both lines (precharge release and the
       unselected read select), and after SAE the bitlines are kicked by the
       amplifier's reset while the precharge is on, so neither reaches a
       read.
     - read bench: leak_mv, overshoot_mv, restore_overshoot_mv
   * - D9
     - The selected read select rose at the start of every access and fell
       at go, and the sense_control bench measured that glitch and two stale
       checks.
     - medium
     - go_hold keeps both selects low until go, and the selected one then
       stays low until sense_b falls with SAE. The bench is now
       ``benches/control.sp`` with a row.
     - control_sequence row at every corner; read bench mux_close_ps
   * - D10
     - The offset was set by the cross-coupled NMOS, and 11.3 mV at ff had a
       95% upper bound near 14.5 mV.
     - medium
     - Latch NMOS 4.0/0.3 um, input pair 4.8/0.3 um, tail 4.0 um; the mux
       closes with SAE.
     - sense_offset row at every corner
   * - D11
     - The wordline stayed open 0.45 ns after SAE, so the low bitline fell
       to 0.1 V in every read.
     - medium
     - KILL_B, one stage after SAE, enters the middle stage of every
       wordline driver, and WLEN falls with it.
     - read bench: wordline_close_ns, low_bitline_v; control_sequence
   * - D12
     - CI took 289 CPU minutes, about 145 minutes on two cores.
     - high on 2 cores
     - The read bench preloads its pattern by .ic and reads row 15 twice,
       every bench starts from an operating point with KLU, the offset
       search alters its sources instead of parsing the kit again, every
       deck runs the device models on one thread (the macro decks had
       spread them over every core, at 45% more CPU time), and ``make`` runs
       the read bench and a 16-cycle write and read at tt. The startup bench
       runs on KLU with 1 ns and 0.1 ns step limits, about half its earlier
       time, and a node set of the idle macro (``grolen/nodeset.py``) cuts
       the held-cell operating point from about 230 iterations to 11. The
       function bench, at about 25 CPU minutes a run set by its 0.1 ns step
       limit, keeps CI above 200 CPU minutes (``doc/design_notes.rst`` 5.11,
       5.12), so the item stays in ``signoff/pending``.
     - README: CPU minutes a bench from the CI run
   * - D13
     - Thirteen decks included the standard cells by a fixed path, the
       documents contradicted the circuit, and the bitline ladder, the read
       probes and the solver block were typed several times.
     - low
     - The cells come from the configurations' spice include. The ladder is
       the generated ``stack`` subcircuit, the read probes are one list in
       ``grolen/stimulus.py`` that writes the deck's control block, and the
       solver settings are in ``benches/common/harness.spice``. Corners are
       named by process, supply and temperature.
     - CI (``make check-netlists``) and the documents

3. Review of the replica-timed read
-----------------------------------

The replica-timed read was reviewed from its waveforms at ss and -40 C,
its measurement code, the self-test bench and flow, the rule script and
the CI run on a clean clone. The table gives each fault, its severity, the
fix or the reason for none and the test or run that covers it. Figures
after the fix are from the benches named, on the schematic macro with the
drawn column and wordline driver extracted, at the corners given in the
README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 33 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Five gates from the replica bitline to SAE made 70% of the
       differential. The bitline had moved 146 mV at the detector and
       526 mV at SAE at ss and -40 C, the differential spread from 425 to
       624 mV, and clock to Q was 2.85 ns.
     - high
     - A skewed gate on the replica bitline (8 um PMOS under a 16 um
       header armed by ARM_B, 0.5 um NMOS) drives SAE, one inversion, its
       11 fF input counted in the replica load. A one-eighth copy gives
       RDONE for the stop, the write extension and the read bench. The
       control bench times the trip against a second replica path whose
       armed gate has its output on ground, so the gate's kick delays the
       trip by 3.5 to 5.1% of the replica time. Fixed: replica share 0.62 to
       0.64 at tt and at least 0.5 at every corner, differential 150 to
       350 mV at every corner and both temperatures, clock to Q below
       2.0 ns at ss.
     - read bench: replica_share, fix_ps, wl_to_sae_ps; rows
       differential_band, replica_share, replica_share_typical and
       replica_kick
   * - E2
     - Margin mode skipped a delay segment and screened only cells below
       about 13% of nominal read current.
     - medium
     - The segment is gone. MARGIN enables a second replica wordline with
       16 more cells, two to a row (k = 8, k' = 24). Fixed: margin mode 63.3
       to 63.4% at tt and 59.6 to 66.0% at every corner. The model gives the screened read current
       (datasheet, model section).
     - margin_mode and margin_band rows; model bench
       margin_screen_fraction
   * - E3
     - The sense amplifier took 586 ps from SAE to its outputs at ss and
       -40 C, and the mux closed with SAE.
     - high
     - The read selects close from the amplifier's outputs (resolved_b,
       NOR of bit 0's SO and SOB), and the read bench fails when the mux
       closes before every bit's outputs have separated by a tenth of VDD.
       The input pair is 4.8/0.13 um, the cross-coupled NMOS 3.0/0.18 um,
       the pull-ups 0.4/0.13 um and the output inverter 3.6/1.5 um: 200 ps
       on the schematic for 100 mV at ss and -40 C. Open: the extracted
       amplifier takes 257 ps (design notes 5.13), listed in
       signoff/pending.
     - read bench: sense_ps, mux_after_separation_ps; sense_offset row;
       column configuration sense_resolve row (pending)
   * - E4
     - The leakage figure counted both bitlines, and the model integrated
       from the wordline and from VDD.
     - high
     - leak_mv is the fall of the line that should stay high from
       precharge release to SAE, in the worst pattern less the same read
       with every cell holding row 15. Precharge is released by WLEN, and
       the model integrates from release, from the simulated level then.
     - read bench leak_mv; model bench
   * - E5
     - The model copied its window from its own cut-down deck, whose typed
       loads made it 7 to 9% short of the macro's.
     - high
     - The model predicts the window from k cell currents on the replica
       bitline to the sense gate's trip, plus T_fix from its own replica
       deck. Its column deck is timed by its own replica and sense gate,
       driven by the real control, decoder and wordline driver, with the
       other drawn columns' SAE wiring from the extraction.
     - model_agreement row (2.6 to 5.2% over the corners against its
       deck); datasheet model table beside the read bench
   * - E6
     - The importance-sampled failure probability sampled a linear
       surrogate of eight devices, so its answer was a closed-form tail.
       A wrong weight normaliser (1.30) and a surrogate missing its whole
       variance (0.76) also landed inside 0.5 to 2.
     - medium
     - Every importance sample is a simulation of the schematic column in
       the same window and with the same failure test as the 200 plain
       mismatch runs. All 148 kit devices of the sample get their
       threshold, current factor, width and length by alter, drawn with
       the kit's own sigmas, and the thresholds of the eight fitted
       devices are drawn around the design point of the linear fit and
       weighted by their likelihood ratio. The window is 25 ps, so about
       one plain read in five fails. The bench prints the estimate's 95%
       interval and that of pf_ratio. A known-answer test of the estimator
       at 4 sigma holds it within 5% of the Gaussian tail.
     - sampled_failure row (1.17, interval 0.97 to 1.37, at tt in the
       failure_check run); tests/test_failure.py and
       tests/test_failure_bench.py
   * - E7
     - Write-ability was never shown at the worst corners on the drawn
       bitline of about 30 fF.
     - high
     - Write margin bench (40 samples, every corner, both temperatures)
       and write time bench on the extracted column at ss and sf. A write
       now also kills its wordlines at the end of the extension, so the
       wordline is down before precharge returns. Fixed: write margin
       35.7% of VDD mean minus three sigma at worst, flip time 0.16 of the
       extension at ss.
     - write_margin and write_flip_share rows
   * - E8
     - The function row had no figure at ss, where ngspice stopped with a
       0.1 ns step limit.
     - high
     - A 50 ps step limit at every corner, the same deck everywhere.
     - function row at every corner (README section 2)
   * - E9
     - The self-test controller compared Q with logical inequality, so an
       X or Z on Q left the failure branch untaken. A macro model that
       drives X on every read gave 104 of 104 faults missed, with both
       clean runs passing.
     - high
     - Case inequality (!==), which synthesis reads as !=. The bench
       drives X or Z on chosen reads (an X word in each read element, one
       X bit, a Z word, X on every read) and requires each one reported at
       its own address and background. A planted fault puts != back.
     - bist_faults row (0 of 672 missed); planted fault
       bist_unknown_compare (8 missed)
   * - E10
     - The seeded fault draw hid a missing background: with 0F dropped only
       two of 104 faults were missed.
     - medium
     - A fixed list of every ordered bit pair of word 13 with each of the
       ten coupling variants (560 faults) is run beside the seeded draw.
       With 55, 33 or 0F replaced by 00 on a copy of the controller, 32 of
       the 560 are missed each time.
     - bist_faults row; tests/test_bist_bench.py (state class, exact
       misses for each background dropped)
   * - E11
     - The flow checked setup only at the slow corner and hold only at the
       fast one, with the platform's older Liberty.
     - medium
     - Setup and hold at both corners with the 5% derate, from the kit's
       own Liberty (slow 1.08 V and 125 C, fast 1.32 V and -40 C), the
       worst of each printed for the flow rows. The kit has no slow view
       at -40 C, so that crossing is not timed.
     - flow_setup and flow_hold rows (3.33 and 0.18 ns);
       tests/test_bist_bench.py (flow figures)
   * - E12
     - The wide-metal script missed lines wide over part of their length
       and lines 1 to 2 nm over the width threshold, and flagged a short
       bulge on the far side of a narrow line. Five of 29 layouts were
       wrong against the kit's deck.
     - medium
     - The metal is opened by half the width threshold, as the kit's deck
       does, and every metal edge is checked against the wide part's edges
       over a run from 1 nm above the limit, with the inductor regions left
       out on TopMetal2. The 24 labelled cases (partly wide, far bulge,
       just over and exactly at the threshold, L shape, abutting halves,
       pieces end to end among them) agree with the kit's deck. Two wide
       lines facing each other at 0.20 um and a notch in a wide line pass
       the deck although the written rule asks for 0.22 um, and stay
       listed misses against the written rule.
     - tests/test_rules.py with tests/cases/rules_*
   * - E13
     - The sense amplifier was symmetric in gate order only, and no bench
       saw the drawn offset.
     - high
     - Redrawn symmetric, diffusion ends and riser neighbours included
       (design notes 5.15). Fixed: the extracted twins agree within 1%, and
       the extracted amplifier's offset is 0.41, 0.34 and 0.16 mV at tt, ss
       and ff.
     - column configuration: systematic_offset row
   * - E14
     - BL and BLB saw different neighbours (13.65 against 15.08 fF), and the
       partner columns took a typed capacitance.
     - medium
     - Both supply lines of the stack sit 0.275 um from their bitline.
       Fixed: BL and BLB extract at 13.64 and 13.36 fF. The partner and
       replica columns take 0.84 fF a pitch, and a test fails when a typed
       load and the current extraction differ by more than 3%.
     - tests/test_netlist_loads.py; LVS and DRC in the column
       configuration
   * - E15
     - Boundary mutants of the measurement code survived the suite (4 of
       41): a crossing at the window's ends, a butterfly with two
       crossings, a touch of the level. A touch from above counted as a
       fall and a rise. The model's wordline edge held its last level
       after the end of its data, so a run stopped on the edge read as a
       level.
     - medium
     - A value asked outside a waveform raises, the crossing window
       includes its start and leaves out its end, a touch is no crossing,
       a wordline edge that ends more than 2% below VDD raises when it is
       asked past its end, and the supply power fails on a run that does
       not cover its window. 22 of 26 hand-applied mutants of the crossing
       and window lines are killed, and the four left are equivalent.
     - tests/test_measure.py; tests/test_model.py; tests/test_post.py
   * - E16
     - The harness set reltol 1e-3 over the configuration's 1e-4, and the
       read bench's step marks ended before SAE at ss.
     - low
     - The harness no longer sets a tolerance, so the read bench runs at
       the configuration's. The step marks run from 0.15 ns before the
       earliest corner's wordline to 0.1 ns after the latest corner's Q,
       from a table of the read bench's event times that a test checks.
     - read bench; tests/test_stimulus.py
   * - E17
     - Sizing comments were stale: the detector's trip level, the 14.5 fF
       bitline in the write driver and precharge, "three gates" in the
       notes.
     - low
     - The detector comment gives the present circuit, the write driver,
       precharge and bitcell comments give the drawn 30 fF, and the notes
       give the one-inversion path.
     - reading of the cells and notes
   * - E18
     - The datasheet's crossing table held figures of the read path before
       the replica sense gate.
     - low
     - The crossing configuration was run again on the current design, and
       the table gives that run.
     - crossings.toml run; datasheet section 11
   * - Q1
     - Two inversions of a falling replica bitline give a falling SAE, the
       wrong polarity for the NMOS-tail latch.
     - high
     - One inversion, as E1.
     - read bench; control_sequence row
   * - Q3
     - A second trip gate nearer VDD cannot switch above VDD - abs(Vtp).
     - high
     - More replica cells on a second wordline, as E2.
     - margin_mode and margin_band rows
   * - Q4
     - The plan set the replica's storage nodes by .ic.
     - medium
     - Every replica cell has its storage node QB tied to a supply, and a
       test finds any free one.
     - tests/test_netlist.py
   * - Q5
     - The CPU plan did not close with a 50 ps step everywhere.
     - high
     - The startup bench runs on a one-bit slice of the macro cut from
       the macro's own netlists, the function program has 130 cycles (128
       for the checkerboard, its inverse and their read-backs, with two EN
       low cycles and two held clocks among them), and the model's column
       deck is timed by its own replica.
     - README section 5: CPU minutes a bench from the CI run; cpu_budget
