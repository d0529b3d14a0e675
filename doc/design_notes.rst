Grolen design notes
===================

Each note records a design failure met while building the macro, with its
cause and its fix. Figures are from the schematic.

1. Array blocks
---------------

1.1 Bitcell read current too high
   The first cell (access 0.20/0.13 um, pull-down 0.40/0.13 um) drew 60 uA
   at tt, which pushed the normal-mode differential at tt past 0.6 VDD and
   left margin mode hard to control. The access gate was lengthened to
   0.26 um, which brings the read current to 39 uA at tt
   (benches/blocks/array_cell_current.sp).

1.2 Read SNM lost at 125 C
   A long-channel pull-down (0.22/0.18 um, cell ratio 2.1) with a pull-up
   at L 0.30 um gave a read SNM of 107 mV mean and 80 mV mean minus three
   sigma at ff and 125 C. The weak pull-up lowered the trip point of the
   inverter. The pull-down went back to L 0.13 um (cell ratio 2.7) and the
   pull-up to L 0.28 um, and fs at 125 C is now the worst corner at
   116 mV mean minus three sigma (snm row, 40 samples).

1.3 Transient decks simulated twice
   A deck that holds both .meas lines and a .control block calling run is
   simulated twice by ngspice in batch mode, and on the second pass every
   .meas with a param expression fails. Decks with .meas lines use .save and
   no .control block. Decks that write waveforms with wrdata hold no .meas
   lines, so they run once.

1.4 par() in a .meas under a restricted save
   par() inside a .meas when clause needs a helper vector that a restricted
   .save drops, so the measure failed. Levels are written as brace
   expressions such as {vdd/2}.

1.5 Precharge restore measured on the wrong cycle
   The first restore measure started after the bitline had already
   recovered, so it fired on the next cycle. It now starts at the falling
   wordline.

2. Periphery
------------

2.1 Slow register clock-to-Q
   The first input register took 432 ps from CLK to Q at ss, which would let
   WLEN overtake the address at the predecoder. The transmission gates are
   now driven from CLK directly with one local inverter for the complement,
   and Q is taken one inverter after the slave node. Clock-to-Q is 300 ps
   worst at ss and -40 C (benches/blocks/periphery_register.sp).

2.2 Contending slave keeper
   The slave keeper fed the slave inverter's output back onto its own
   input and drew 26 uA at tt. A separate keeper inverter removed the
   contention, and the register bench now reports its standby current.

2.3 One-stage wordline driver
   A single inverter either leaked 36 nA at ff and 125 C (PMOS at
   L 0.13 um) or missed the 0.15 ns far-end rise at ss and 125 C (PMOS at
   L 0.18 um, 0.158 ns). A three-stage taper with the off PMOS at L 0.18 um
   meets both, because the halo implant makes L 0.13 um the leakiest PMOS
   length in this kit.

2.4 Bench pitfalls
   ngspice vector(5) returns 0 to 4, vectors are lost at each new analysis
   (search state is kept in set variables), and signoff refuses two runs of
   the same bench at once, so corners go in one call.

3. Sense amplifier, replica and control
---------------------------------------

3.1 Offset read before the latch had resolved
   The offset search first read the decision 0.4 ns after SAE, which took
   unresolved outputs at ss and gave 11.4 mV sigma instead of 7.6 mV. The
   decision is now read 1 ns after SAE.

3.2 Mux closing late
   With RSEL rising 0.15 ns after SAE, the kickback of the latch passed
   through the mismatched pass gates onto the bitlines and the offset sigma
   at ff reached 15.6 mV. RSEL is now gated with SAE and rises 12 ps after
   it.

3.3 Output glitch of the sense amplifier
   A skewed 1.2/0.4 um output inverter passed the common-mode droop of the
   latch nodes as a 0.5 to 0.6 V glitch at ff. A 0.5/0.8 um inverter keeps
   its threshold near VDD/2 and the glitch is now 0.26 V.

3.4 Differential too large
   The first control took about 0.2 ns in its fixed SAE path and 0.2 ns in
   the delay segment, which gave 828 mV at tt and -40 C, above 0.6 VDD. A
   complex gate and an inverter now drive SAE and the segment is 0.13 ns.

3.5 Slow precharge release
   CLK to PRE_N took 0.48 ns at ss through a clock buffer pair and a
   three-stage driver. CLK now drives the set gate directly and PRE_N is one
   stage, 0.35 ns at ss.

3.6 Operating point of the self-resetting control
   The control's operating point failed at ss because of its self-resetting
   loop, and the whole-macro operating point failed at 125 C on the input
   registers. The control unit bench sets its latches to idle with .nodeset,
   and the whole-macro benches start from 0 V with a 2 ns supply ramp
   (uic), which the startup row covers.

3.7 First offset cut
   A 0.72 um2 input pair with the latch at L 0.2 um gave 12.9 mV sigma at
   tt. The latch went to L 0.3 um and the pair to 0.96 um2.

3.8 ngspice control language
   .meas with param= fails under run in a .control block, and > or < in a
   let are taken as redirections, so gt and lt are used.

4. Whole macro
--------------

4.1 Sense inputs left floating after a read
   The sense-amplifier inputs were isolated by the read mux after SAE and
   kept the low level of the last read. When the mux opened for the next
   read, charge sharing pulled the bitline that should stay high down by
   about 190 mV before the wordline rose (read bench at tt). The control now
   holds both read selects low while idle, so the inputs are precharged with
   the bitlines, and the unselected column is cut off at the start of an
   access. The normal-mode differential at tt rose from 597 to 642 mV.

4.2 Operating point of the whole macro at 125 C
   The operating point failed at tt and 125 C on the input registers' clock
   nodes, and ngspice fell back to a transient operating point that also
   failed. The whole-macro benches now ramp both supplies from 0 V and
   start the transient without an operating point (uic). The first clock
   edge comes 30 ns after the ramp, later than the 20 ns within which the
   startup row requires idle. A 2 ns ramp stalled the time step at ss and
   fs at -40 C ("timestep too small" on a register clock node and on the
   delay segment), since the registers spent the ramp in weak inversion.
   The ramp is now 0.1 ns, and gmin is raised to 1e-10 S in these decks.

4.3 Time step stalled on the clock wire
   With the 35 Ohm wire resistors between the clock pin and the registers,
   the trapezoidal integration stalled at 2.3 ns and 125 C ("timestep too
   small" on the register clock node). The resistor and the driver's output
   capacitance formed a 0.2 ps time constant. The short control wires now
   carry only their capacitance, since their resistance moves no edge by
   more than 1 ps.

4.4 Run time of the function bench
   A 16-cycle whole-macro run took 9 min 53 s with gear integration at
   reltol 1e-4, because the maximum step followed the 10 ps print step and
   every step evaluates about 3,000 PSP devices at 16 ms an iteration.
   With a 0.5 ns print step, trapezoidal integration at reltol 1e-3 and no
   operating point, the same run took 3 min 56 s, and the whole function
   bench (144 cycles) took 30 min 17 s at tt. Trapezoidal integration then
   stalled at -40 C ("timestep too small" on the register clock and slave
   nodes at ss and sf), so the whole-macro decks use gear at reltol 1e-3,
   about 1.5 times slower than trapezoidal on a 60 ns run. A function run is
   therefore about three times the 15 minutes planned. The test was not
   shortened.

4.5 Startup clock held at its idle level
   The first startup bench placed a clock point at the end of the 1 us
   ramp, after the first write edge, so the PWL times went backwards and the
   ramp cases were never clocked. The write and read now start 5 ns after
   the ramp ends, and the idle check stays 20 ns after the supply passes
   90%.

4.6 Replica tracking (first cut, replaced as in 5.1)
   The replica wordline rises about 0.12 ns ahead of the addressed wordline
   and its three pull-down cells discharge the replica bitline within a few
   tens of ps, so the replica's share of the wordline-to-SAE time is 5 to
   30 ps at tt and ss (read bench). The sense delay is set almost wholly by
   the fixed detector, delay segment and SAE gates. The differential stays
   above 530 mV at tt and ss at both temperatures, so no row is missed, but
   the replica does not yet track cell current over corners as planned.

4.7 Startup check against the final supply
   The startup post script first held every bitline to the final supply
   less 0.1 V at the idle check, 20 ns after the supply passes 90%, while
   the supply was still ramping. At ff (1.32 V) the precharged bitlines sat
   at 1.214 V, the supply of that moment, and 64 errors were reported for a
   circuit that was idle. The bitlines are now held to the supply at the
   moment of the check, and the same waveforms give no error.

4.8 Margin mode close to its lower limit
   With gear integration the margin-mode share of the differential at tt is
   50.1% (read bench in CI), against 54.4% with trapezoidal integration on
   the same circuit, and the normal differential moved from 642 to 674 mV.
   The row is met, but with little margin. The delay segment was shortened
   once (first stage from L 0.20 to 0.13 um), which moved the share by only
   0.4 points, because most of the 0.125 ns between the two modes is in the
   segment's second stage and the trip gate. A shorter segment, or a
   replica that tracks the cell, is the next step.

4.9 Time step stalls left at three corners
   In the CI run on a clean clone, ngspice stopped with "timestep too
   small" in the function bench at fs (at 423 ns, on the clock pin node)
   and in the startup bench at tt and sf (on a register clock node, during
   the 1 us supply ramp). The same decks ran to the end at the other
   corners, and the startup bench passed at tt in an earlier run with
   trapezoidal integration, so the stalls follow the integration path
   rather than the circuit. They stand in signoff/pending until the clock
   network and the integration settings are made robust.

5. Replica-timed read path
--------------------------

5.1 Differential above its design band, three attempts
   The replica column was rebuilt from copies of the bitcell, with the
   replica wordline through a copy of the predecoder, a row NAND2, a
   wordline driver and a loaded 16-pitch wire. It now tracks: the replica
   wordline reaches its far end within 7 to 15 ps of the addressed one at
   every corner (read bench, wordline_lead_ns). The differential at SAE
   still stays above the 150 to 350 mV band of the plan, because the path
   from the detector to SAE is three gates (detector, sense gate, SAE
   buffer into eight amplifier tails and about 80 fF) and the margin
   segment is a further two. At tt a gate with real fan-out takes 35 to
   60 ps (FO4 is 76 ps, tables/inverter_delay.txt), while the bitline moves
   1.4 mV/ps on the drawn column, so the margin-mode path alone moves the
   bitline about 200 mV, and a normal read must be 1.6 times that for
   margin mode to keep 60%. The three attempts, all at tt on the read
   bench:

   - k = 4, detector 2.0/0.5 um, a three-high sense gate with every read
     select and WLEN on sense_b: 1044 mV, wordline to SAE 427 ps
     (estimated wire loads).
   - k = 6, detector 3.0/0.3 um, two two-high sense stacks armed before
     RDONE, select and WLEN moved to KILL_B: 772 mV, 329 ps (estimated
     wire loads).
   - k = 10, segment on the pull time, drawn column extracted (bitline
     wiring 13.7 to 15.1 fF against the 5.6 fF estimated): 568 mV,
     405 ps, margin mode 62.5 to 63.8%.

   The band stands in signoff/pending with the figures of the CI run. A
   lower differential needs either a faster SAE path than three gates or a
   slower bitline, and both were judged worse than a large differential,
   which is read margin.

5.2 Start latch too slow for the EN hold
   With the start latch driving its five loads itself, the set time was
   110 to 160 ps and EN had to be held 0.21 to 0.25 ns at tt and ss
   (control bench). The latch pair now drives only itself and a two-stage
   buffer, and the acknowledgement PMOS ends the set pulse, so EN is held
   at most 0.18 ns (ss, -40 C).

5.3 Read select glitch checked in the wrong window
   The control bench first looked for a rising read select up to the SAE
   crossing, but the select now closes in parallel with SAE and had
   already started to rise there (0.15 V at ss). The check now ends where
   sense_b falls, which is the command for both.

5.4 Wordline closed through the whole decode path
   Gating WLEN with sense_b still left the wordline open 0.39 ns after SAE,
   because the fall has to pass the predecoder, the row NAND2 and three
   driver stages. KILL_B now enters the middle stage of every wordline
   driver, and the wordline closes 0.11 to 0.30 ns after SAE.

5.5 Loaded sense_b
   With both read selects, the WLEN gate and the SAE buffer on sense_b, its
   fall took 80 ps after rdone_late. sense_b now drives the SAE buffer, the
   read select closing devices and one small inverter for KILL_B.

5.6 Breakpoints every 5 ps
   A PWL source with corners every 5 ps through the sense window made
   ngspice cut each step to a tenth of the spacing and reset the order, so
   the run took more than four times longer. Corners every 20 ps keep the
   step near 5 ps.

5.7 Two sign-off runs in one folder
   signoff sim refuses a second run of the same bench in the same output
   folder, and a run empties its folder first. Parallel corner runs take
   their own --out folder.

5.8 Looser tolerance stalled at fs
   reltol 3e-3 took 28% fewer iterations on the 16-cycle run at tt with the
   same bits, but at fs and 125 C it stalled at 88 ns on the clock pin
   ("timestep too small"), where reltol 1e-3 ran through. trtol 40 gave 16
   bit errors on the same run. The whole-macro decks stay at reltol 1e-3
   and trtol 7.

5.9 Drawn bitline heavier than estimated
   The extracted wiring of the drawn column is 13.7 fF on BL and 15.1 fF on
   BLB against 5.6 fF in the planned ladder, and its junctions are about
   twice the planned ones. The bitline slope at tt fell from about 2.6 to
   1.4 mV/ps. The partner and replica columns now take the drawn pitch,
   the extracted capacitance and the extracted junction areas, so the
   replica still sees the real bitline's load.

5.10 Layout behind the schematic
   The sense amplifier was resized for offset while the column was drawn,
   and the macro benches simulated the old drawn amplifier until the
   layout was redrawn, since a simulation extracts without comparing. The
   column's LVS row in its own configuration catches such a mismatch, and
   tests/test_column_layout.py compares the drawing's size table with
   cells/sense_amp.spice.

5.11 Time step stalls on the clock pin
   The function and startup benches stopped with "timestep too small",
   naming the clock pin or a node of the first input register
   (xreg_a4.ckb, xreg_a4.m1). Those are the first nodes of the netlist, and
   ngspice names the first node that fails its convergence test, so the name
   does not locate the failure. Waveforms of every node up to three stalls
   (whole-macro runs saved with "save all": tt at 138 ns with reltol 5e-3
   and vntol 5e-5, sf at 19 ns and ss at 31 ns with the step limits of the
   attempts below) show the same sequence: an accepted step at the maximum
   step size (0.1 ns, or 0.22 to 0.25 ns where the limit was 1 ns) across a
   fast transition in the control (stop, clear_b and start_set at tt;
   RDONE, trip and clear_b at ss and sf), after which no step size
   converged. The default charge tolerance (chgtol 1e-14 C) is larger than
   the charge of a logic node of a few fF, so truncation error never limits
   the step in the logic; only the maximum step does. The stall at ss in the
   function bench (325.377 ns) is the same with one thread and with
   several, so it is repeatable. Attempts, each on 16-cycle runs at tt and
   ss (or the 340 ns run that reaches the ss stall) and then on the full
   bench where noted:

   - Maximum step 0.1 ns (the earlier fix). Function runs through at tt,
     ff, sf and fs and stalls at ss (325 ns). The startup ramp with a 5 ns
     step stalled at ss, sf and fs.
   - chgtol 1e-15 C with the step limit at 1 ns. With gear, 35% more CPU
     than the 0.1 ns limit, and 3e-15 C still stalled at ss (31 ns); with
     trapezoidal integration 5% less CPU on 16 cycles, but the full bench
     stalled at tt (967 ns), ff (758 ns), ss (240 ns) and sf (19 ns). gmin
     1e-10 S, rshunt 1e12 Ohm, abstol 1e-10 A and holding the output-load
     flip-flops in reset did not remove the stall at 138 ns.
   - Maximum step 50 ps. The 138 ns, 31 ns and 19 ns cases and the ss case
     at 325 ns ran through, at 1.2 to 1.4 times the iterations. For the
     function bench that is about 27 CPU minutes a run, 135 for its five
     runs, which does not fit the 200 CPU minutes of the whole CI run.

   The startup bench first took the 50 ps limit in its four forced cases
   and 0.5 ns during the two supply ramps, and its ramps then ran through at
   every corner. Its forced case with the start latch held set then failed
   at the operating point at ss and sf (gmin and source stepping failed:
   with the start latch held, the self-timed loop has no stable point, and
   at sf the search ran for over 20 minutes); 0.1 nS from every node to
   ground (rshunt) let ss converge but not sf. The forced cases now start
   at full supply from their .ic levels with every other node at 0 V (uic),
   as after a supply step, and need no operating point. That bench took
   about 13 CPU minutes a corner, 64 in the CI run, against a target of 4.
   Copies of its deck were then run at the corners where ramps had stalled
   before: with the sparse solver, a 1 ns ramp limit stalled at ss (707 ns)
   and sf (567 ns); chgtol 1e-15 C with a 5 ns limit stalled at ss and
   made the forced cases dearer (3,500 iterations against 3,300); a 5 ns
   limit with KLU stalled at ss and sf. KLU with a 1 ns ramp limit and a
   0.1 ns forced-case limit ran through at all five corners, with 0 errors
   from the post script, in about 6.5 minutes a corner alone (ramps about
   4,300 iterations each, forced cases 2,500). The bench uses that.

   Further copies of the function deck at ss, run to 400 ns: a 0.2 ns
   limit stalled at 78 ns; the sparse solver in place of KLU stalled at the
   same 325.377 ns; backward Euler (maxord=1) ran through, but took 54,723
   iterations for 400 ns with 30% of its steps rejected, 2.4 times the
   iterations of the 0.1 ns gear run, far beyond the CPU budget. On the
   16-cycle run at tt, abstol 1e-10 and 1e-9 A and vntol 1e-5 V left the
   iterations within 1% (9,634 against 9,593 to 9,721), so the tolerances
   do not set the cost; the maximum step does. The stall at ss is 0.38 ns
   after the clock edge of cycle 32, the first read after the 32 writes of
   the fill.

   The function bench keeps the 0.1 ns limit, and its ss stall stands in
   signoff/pending with these records.

   The macro decks also ran without "set num_threads=1": the compiled
   device models then spread their evaluation over every core, and a
   16-cycle run took 281 s of CPU against 194 s on one thread, with the same
   iterations and figures. Every deck now runs on one thread.

5.12 Operating point slowed by the held cells
   Every whole-macro bench except startup holds its 560 cell nodes by .ic
   through the operating point. From all nodes at 0 V that point needed
   dynamic gmin stepping, about 230 Newton iterations at 110 ms each
   against 18 ms for a transient iteration, since ngspice revisits every
   .ic node on each iteration: 23 s of each read run's 80 s, and twice a
   run. Giving the same cells by .nodeset instead converged fast but left
   most cells at their metastable point once gmin stepping released the
   node set, so .ic stays. benches/common/nodeset.spice, written by
   grolen/nodeset.py from the idle operating point at tt with the
   extracted column, gives every other node a starting level in units of
   VDD; the operating point then converges in about 11 iterations with no
   gmin stepping. The read bench at tt gave the same iterations and
   figures as in the CI run. The node set is a starting guess only;
   `make nodeset` writes it again (see 6.5 for a stale file).
   It was first included in the shared harness, and so in the startup
   bench too, where every case starts with uic; there it still changed the
   first steps, and in the two-core CI run the ss ramp with CLK low stalled
   at 814 ns ("timestep too small"). Only the benches that start from an
   operating point (read, function, standby) include it now, and the
   startup deck is again the one that ran through at all five corners.

5.13 Sense amplifier slow behind the read mux
   With the mux closed from the amplifier's outputs, the L = 0.3 um
   amplifier took 325 ps from SAE to its outputs at ss and -40 C, and
   shorter input and latch devices alone brought it only to about 230 ps.
   The rest sat in the output inverter, whose PMOS conducts little at
   1.08 V and -40 C until the latch node is well below VDD/2. The input pair
   is now 4.8/0.13 um, the cross-coupled NMOS 3.0/0.18 um, the pull-ups
   0.4/0.13 um and the output inverter 3.6/1.5 um, which resolves in 200 ps
   on the schematic (sense_resolve). The tail is unchanged, to keep the SAE
   load that the replica's sense gate was sized for. The extracted
   amplifier takes 257 ps (column_resolve), since every internal node
   carries 9 to 11 fF of riser and track wiring over the 27 um height of
   the amplifier. This stands as a listed miss; the fix is a shorter
   floorplan with the drain reset and output pull-ups beside the
   cross-coupled pair.

5.14 Offset with the mux open
   The sense_offset and sense_resolve benches closed the mux with SAE, as
   the control did before the replica-timed read, and now close it from the
   outputs through the control's resolved NOR and select driver. With the
   inputs held by the bitlines through the decision, the old amplifier's
   sigma at ff rose from 8.2 to 11.3 mV, and a first cut of the short
   devices (3.6/0.13 um pair, 2.0/0.18 um latch) gave 14.9 mV against the
   15 mV limit. A shifted-gate run at ff showed why: a threshold step on a
   cross-coupled NMOS reaches the input at 1.15 times its size, against
   0.85 for the input pair, since the large overdrive at 1.32 V leaves the
   pair little gain before the latch turns on. Enlarging the pair or the
   latch alone moved the ff sigma by less than the 11% spread of a
   40-sample estimate, and the 4.8/0.13 um pair with the 3.0/0.18 um latch
   gives 8.5, 6.7, 11.8, 7.8 and 8.8 mV at tt, ss, ff, sf and fs. The new
   loop also stopped one to three samples in 40 at ss and ff with "timestep
   too small" at bl_16, at reltol 3e-4 and 1e-4 alike and at a 50 ps step
   limit. A 20 ps limit at reltol 1e-4 runs through at every corner, at
   about 5 s of CPU a sample against 2 s.

5.15 Drawn asymmetry of the amplifier and bitlines
   The drain side of the input pair owned both end diffusions, the latch
   riser ran beside VSS and its twin beside VDD, and the supply lines of
   the stack sat 0.275 um from BL but 0.23 um from BLB (13.65 against
   15.08 fF). The pair is now drawn with each side's two fingers round its
   own drain and the tail at both ends and in the middle. The risers are
   centred on the column and mirrored, the cross-coupled and reset PMOS rows
   and the output pull-ups are centred, the drain reset is one device at
   each edge, there is an n-well tie at each edge, and twin nets share one
   track height wherever their tracks do not overlap. The first offset
   search on the extracted column (column_offset) gave 2.3 mV at tt and
   4.5 mV at ff against 0.03 mV for the schematic amplifier in the same
   deck, from the SAE riser's coupling into the latch nodes (4.30 against
   4.18 fF) and drains and latch nodes whose tracks sat at different heights.
   With the changes above the twins agree within 1%, and the offset is
   0.41, 0.34 and 0.16 mV at tt, ss and ff. Moving the supplies between
   the latch risers, away from SAE, made the extracted amplifier slower
   (294 against 257 ps at ss), because SAE's rising edge lifts both latch
   nodes and with them the cross-coupled NMOS gates, so SAE stays in the
   middle. BL and BLB extract at 13.64 and 13.36 fF. The pair is
   diffusion-symmetric but no longer common-centroid in gate order, which
   a two-row quad would restore. The column measures 4.90 by 82.29 um
   (403.2 um2).

6. Read timed by one inversion
------------------------------

6.1 Wordline closed late by the kill path
   With the detector's output RDONE driving the kill NAND2, the wordline
   fell 447 ps after SAE at ss and -40 C against the control bench's
   350 ps, and 527 ps once an AOI22 for the write kill loaded RDONE
   further. The one-eighth detector cannot drive a gate of that size. The
   kill now starts from SAE, which the large sense gate drives anyway,
   through an AOI21 (SAE, or trip and trip_late in a write), a 4/8 um
   inverter and a 28/8 um KILL_B driver, and the wordline driver's KILL_B
   PMOS and output NMOS went to 2.4 and 3.0 um: 318 to 323 ps at ss
   (control bench, both temperatures).

6.2 Precharge returned before a write wordline closed
   A write closed its wordline through WLEN and the decoder, so the
   precharge came back 0.6 to 0.7 ns before the wordline fell at ss
   (write time bench, first cut). The AOI21 of 6.1 kills the wordlines at
   the end of the write extension too, and the wordline is now down
   0.50 ns before precharge returns at ss and -40 C (write time bench,
   precharge_open_ns).

6.3 Replica strength reference cut short
   The replica_strength row timed one cell's bitline from 0.2 to 0.5 V
   below VDD in the first read. With the wordline closing 0.3 ns after
   SAE, that line no longer reached 0.5 V at ss and 125 C, the measure
   found the crossing in a later cycle and gave a ratio of 147. A 0.1 to
   0.2 V window read during the wordline's own rise and gave 4.4 at ff.
   Both lines are now timed in the write cycle, whose wordline stays open
   through the write extension: 5.5 to 6.8 over the corners with k = 8
   (control bench).

6.4 Margin mode at 68% with one cell a row
   With k = 7 and the other nine rows on the margin wordline (k' = 16) the
   margin differential was 67 to 68% of normal at tt and 66% at ss, since
   the replica share is 0.64 and the step is 1 - s + s k / k'. Putting two
   cells in a margin row gave 61% at tt with k' = 23. The normal
   differential was then 349 mV at ff and -40 C against the band's 350, so
   k went to 8 with two cells in each of the 8 margin rows (k' = 24).

6.5 Stale node set stops the read bench
   Removing the replica column's mux and amplifier left node-set entries
   on nets that no longer existed inside an instance that did, and
   ngspice stopped with ".nodeset syntax error" instead of ignoring them.
   The operating-point run that writes the node set used the node set
   itself, so it failed the same way. That run no longer includes it, and
   a test checks every entry against the netlists, the flat names of the
   extracted column included.

6.6 Harness tolerance over the configuration's
   The harness set reltol 1e-3 over the configuration's 1e-4 for every
   macro bench, so a read figure did not say which tolerance made it. The
   harness no longer sets it. At tt and -40 C the read bench took 4,579
   iterations against 2,940, and the differential moved by 0.2 mV and
   margin mode by 0.2 points (read bench, one run each).

7. Read-margin model
--------------------

7.1 Window copied from the model's own deck
   The model took its wordline-to-SAE window from a cut-down column deck
   whose typed SAE, precharge and kill loads gave a window 7 to 9% short
   of the macro's, so its 0.8 to 2.5% agreement tested only the
   integration. The model now predicts the window from the replica (eight
   cell currents on the replica bitline down to the sense gate's trip
   level, plus T_fix from its own sense gate deck), and the column deck
   is timed by its own replica and sense gate with the macro's control,
   decoder and wordline drivers. At tt the predicted window is 230 ps
   against the deck's 239 ps.

7.2 Leakage counted from the wordline and from VDD
   The model integrated the opposite cells' leakage only from the
   wordline to SAE and from VDD, while the bitlines float from precharge
   release and stood 35 to 50 mV above VDD when the wordline opened, and
   the read bench's uniform-less-worst figure counts both bitlines. The
   model now integrates the leakage on BLB alone from precharge release
   (PRE_N within 1% of VDD), from the bitline levels that the column deck
   gives at that moment.

7.3 Replica bitline load with the gate armed
   The small-signal load of the replica bitline with the sense gate armed
   rose from 27 to 87 fF near the trip level, because at 1 MHz SAE follows
   the full static gain through the gate's Miller capacitance. In a read
   SAE carries about 80 fF and stays within 20 mV of ground until the
   replica bitline is about 0.55 V at tt. The load is now taken with the
   gate armed and SAE held at ground, which counts the channel of the
   gate's input device and no Miller share.

7.4 Step wordline in the replica pull
   With the cell current switched on at the wordline's VDD/2 crossing, the
   model's pull to the trip level was 57 ps at tt against 77 ps in the
   deck, because the pull is no longer than the 71 ps wordline rise. The
   model now follows the wordline edge of its sense gate deck, with the
   read current against wordline level from the cell deck, which gave
   73 ps against 77 ps. The rest is the replica wordline's coupling into
   the replica bitline through its access devices.

7.5 Lumped bitline and sense input
   The bitline differential was integrated with BL and its sense input as
   one node, while the PMOS mux lets BL run about 30 mV ahead of the input
   at tt. The model was 8% low at tt. BL now comes from the two-node
   integration that already gave the sense input, and the model is 3 to
   7% low over the corners.

7.6 SAE wiring of the other seven drawn columns
   Every bit of the macro is a drawn column, whose extracted SAE wiring is
   9.2 fF, but the column deck and the sense gate deck carried only one
   drawn column and schematic amplifiers. T_fix was 110 to 115 ps at tt
   instead of about 160 ps. Both decks now add the SAE, PRE_N and WL15 wiring of
   the other drawn columns, summed from the current extraction.

7.7 Operating point of the capacitance deck at ss
   With precharge off, the replica column's BLB side has no driven path,
   and at ss and -40 C the operating point failed gmin and source stepping
   and fell back to a transient one, which the bench rejects. A node set
   on that line did not help. A 1 TOhm shunt on every node
   (.option rshunt=1e12) lets it converge and leaves every load figure at
   tt and ss unchanged to the printed digit.

7.8 Sense deck with the mux closing on SAE
   The model's sense deck still closed the read mux with SAE. With the
   faster amplifier, whose inputs the mux now holds until its outputs have
   separated, the isolated latch only drifted (30 mV after 2 ns for a
   2 mV input at ss) and the bench stopped at ss and sf in the CI run of
   commit dcf23c7. The deck keeps the mux open through the decision, as in
   a read. The offset sigma is then 8.4, 6.6, 11.1, 7.5 and 8.8 mV at tt,
   ss, ff, sf and fs, in line with the 40-sample bench (11.8 mV at ff), so
   the own 10 mV row is missed at ff (5.14). Comparing the copies at a
   20 mV latch differential instead of 50 mV gave 10.9 mV at ff, and was
   not kept.

8. Startup and function benches
-------------------------------

8.1 Function stall at ss left to a 0.1 ns step limit
   The function bench kept its 0.1 ns step limit after the stall at ss
   (5.11). It now takes a 50 ps limit at every corner, and the program went
   from 145 to 130 cycles: the 128 accesses, two EN-low cycles, and one
   write and one read that hold the clock high for 8.5 ns. At the
   configuration's reltol of 1e-4 the run went through at ss and tt with
   0 bit errors in 252,388 and 252,314 iterations over 69,607 and 72,068
   time points, of which 16,727 and 16,369 were rejected, and took 85 CPU
   minutes each. With the deck's own reltol of 3e-3 kept, the same runs
   took 98,574 and 92,767 iterations over 28,667 and 28,980 points, 141
   and 363 rejected, in 33.7 and 31.9 CPU minutes, again with 0 bit errors
   and the power 1.4% and 0.5% apart (244 against 248 uW at ss, 314 against
   316 uW at tt). The bit count needs no timing finer than a gate delay,
   so the deck keeps 3e-3. At 50 ps most of the points are the limit
   itself (26,000 of them over 1.3 us), so the run cannot go much below
   30 minutes at this step.

8.2 Startup bench on the whole macro
   The startup bench simulated all 256 cells, although no check reads
   bits 1 to 7, at about 23 ms an iteration. It now runs on a one-bit
   slice cut from the macro by grolen/netlist.py (control, replica,
   decoder, the 18 wordline drivers, the address and WE registers, and
   bit 0 with its drawn column, partner, write driver, data register and
   latch), with the access gates of the 14 cells left out of each
   wordline lumped at its far end. That is 1,170 devices against about
   3,700, at 7 to 8 ms an iteration on a loaded machine. The first cut
   wrote and read bit 0 twice in every case and kept the 0.1 ns limit in
   the forced cases, and took 3.4 CPU minutes at ss (29,500 iterations,
   forced cases 4,100 each). A forced case starts with the cell and Q at
   0, so one write and read shows the access, and it now stops after
   them. The forced cases also take the ramps' 1 ns limit, which halved
   their iterations (2,000 each at ss) with the same errors, and the run
   at ss took 2.8 CPU minutes (reltol 1e-3, before 6.6). With the
   configuration's tolerance the run took 4.3 CPU minutes at ss and 4.8 at
   sf (40,637 and 38,504 iterations), with 0 errors at sf.

8.3 Startup ramp stall at ss with the configuration's tolerance
   At reltol 1e-4 (6.6) the ramp with CLK low stopped at 708 ns at ss
   ("timestep too small", naming xreg_a4.ckb, which per 5.11 does not
   locate it), where the supply is near 0.76 V and the registers are in
   weak inversion. The same slice ran through at ss and sf at reltol
   1e-3, and the whole macro had stalled at 707 ns with the sparse solver
   (5.11). The deck sets reltol 1e-3 again, as the function bench keeps its
   own tolerance, and the README gives the run at every corner.

9. Self-test, measurement code and failure check
------------------------------------------------

9.1 Importance samples on a linear surrogate
   The importance-sampled Pf drew 4,000 points of a linear model of eight
   devices and never simulated them, so it gave a Gaussian tail that a
   wrong normaliser could also reach. Each importance sample is now a
   simulation of the schematic column with all 148 kit devices set by
   alter (threshold, current factor, width and length at the kit's
   sigmas), the thresholds of the eight fitted devices drawn around the
   design point. The first run of it at the old 40 ps window gave 6 of 200
   plain failures (Pf 0.03) and 0.023 from the importance samples, ratio
   0.78. The amplifier resize of 5.14 had raised the nominal margin in that
   window from 5.8 to 21 mV, so failures were no longer common. At 25 ps
   the margin is 7.0 mV, 42 of 200 plain reads fail (0.21), the importance
   estimate is 0.246 with a 95% interval of 0.203 to 0.288, and the ratio
   is 1.17. The flip search went from 11 to 8 halvings (0.3 mV), which only
   places the shift, and the bench took 14.8 CPU minutes at tt.

9.2 Unknown Q passed the self-test compare
   The controller compared Q with !=, and in simulation a mismatch with an
   X or Z bit is unknown, so the failure branch was never taken and an
   unknown read passed. The compare is now !==, which Yosys synthesises as
   !=. The bench drives X or Z on chosen reads and requires each one
   reported at its own address and background, and a planted fault puts
   != back.

9.3 Wide-metal script against the kit's deck
   The script opened the metal by 1 dbu more than half the width, so lines
   1 to 2 nm over the threshold were not wide, and it judged a whole edge
   by whether its middle touched a wide part. It now uses the deck's
   formula and agrees with the deck on all 24 labelled cases. The deck's
   check is shielded, so two wide lines facing each other and a notch in a
   wide line pass it although the written rule is broken there. The script
   follows the deck, and those two cases are listed misses.

9.4 Crossing touches
   A signal touching the level from above counted as a fall and a rise,
   and from below as nothing. A touch now counts as no crossing from
   either side, and a signal ending on the level does not cross, so a
   stalled run raises instead of giving a time.

9.5 Wordline edge held past its data
   The model's wordline edge held its last simulated level after the end
   of its data, so a model deck that stopped on the rise would have read
   as a wordline at that level. Past its end the edge now holds only a
   level within 2% of VDD, and raises otherwise.

10. Drawn periphery
-------------------

10.1 Wordline driver rules
   The driver's PMOS select was drawn 0.18 um round the active and failed
   pSD.i, which asks 0.30 um round a PFET gate, and the two PMOS islands
   then failed pSD.b until they were moved apart. Via pads drawn square with
   end caps both ways broke the Metal2 space of tracks 0.47 um apart and
   the Metal1 space to the VDD rail at a gate contact. Each via now has its
   end cap only along its own metal. The driver is one 2.73 um row high
   and passes DRC and LVS.

10.2 Drawn decoder slower than its schematic, three attempts
   The first drawn decoder stacked nine predecoders below row 0 and ran
   every predecoded, address and WLEN line on Metal3 over the full 60 um at
   a 0.41 um pitch. A PA line carried 34 to 43 fF, most of it coupling to
   its neighbours, and WLEN to the selected WLB took 0.424 ns at ss and
   -40 C against 0.3 ns (schematic 0.20 ns). The replica line was shorter
   than a real one, so RWLB fell 70 ps ahead of WLB15. In the second
   attempt each predecoder stands beside its block, each line is cut to
   its rows and A3 and A4 were predecoded with WLEN onto short PA lines,
   which gave 0.239 ns in the decoder's own bench. In the macro, though,
   the long PB lines from A1 and A2 now had to settle before WLEN, and
   they did not: the replica wordline led the selected one by 63 ps at ss
   and 125 C, the differential at SAE fell to 219 mV and margin mode rose
   to 75% of normal. In the third attempt A1 and A2 are predecoded with
   WLEN onto the long PB lines, as in the first schematic, the short PA lines
   from A3 and A4 settle with the address, and PAR carries a 42 um spur to
   the 10.7 fF of a PB line (11.0 to 12.1 fF). The decoder then takes
   0.268 ns at ss and RWLB stays within 3.5 ps of the selected row in the
   same access (decoder_delay bench). In the macro the address then
   arrived after WLEN (10.3).

10.3 Address after WLEN in the macro, three attempts
   With the drawn decoder extracted in the macro, the selected PB
   predecoder still waited for its address. The address registers drive 4
   to 9 fF of drawn input line each, and the macro's clock pin, which loads
   14 registers, rises in 317 ps (10 to 90%) from the bench's kit buffer,
   so A1 reached the decoder 5 ps after WLEN at ss and 125 C. The replica
   wordline then led the selected one by 60 ps, the differential at SAE
   fell to 220 to 225 mV, and margin mode read 71 to 75% of normal at ss and
   73% at tt, against 50 to 70%. The control bench had not shown it,
   because its one address register drove only the control. The schematic
   decoder carries no estimate of these input lines either. Three
   attempts, each run in the read bench at ss and 125 C:

   1. Both slave nodes of the register set through their own gates, so QN
      leaves with Q, and 4x output inverters: A1 moved by 2 ps, lead 60 ps.
   2. WLEN held back by two inverters after its NAND2: WLEN 85 ps after A1,
      lead 5 ps, differential 264 to 279 mV, margin mode 60%. With a sharp
      clock, as in the control bench with A1 driving the drawn lines,
      WLEN then comes 112 to 128 ps after the register's Q against the own
      100 ps (wordline_enable), and with the macro's 14 registers on that
      clock the EN hold grows to 0.23 to 0.25 ns against 0.2 ns (en_hold).
      Smaller or larger delay inverters stayed at 111 to 117 ps.
   3. A clock buffer in front of the registers alone: the registers came
      later still, and the replica led by 110 ps (31 ps with the control
      behind the buffer as well).

   The macro benches therefore simulate the decoder's schematic, with its
   drawn predecoded line loads, as the specification's access row sets,
   and the drawn decoder is judged in its own configuration. The item
   stands in signoff/pending with the best figure of attempt 2.

10.4 Startup stall with the drawn driver
   With the extracted wordline driver the start-and-stop case of the
   startup bench stopped at ss with "timestep too small" at 43 ns, in a
   quiet part of the cycle. The forced cases take a 0.5 ns step limit
   instead of 1 ns, and run through at all five corners with the same
   iterations.

