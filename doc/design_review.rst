Grolen design review
====================

1. Result
---------

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the plan added one more
case. The table below gives each failing case, its severity, the fix or the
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
     - The control samples EN at the clock edge with its own flip-flop, so
       an EN-low edge starts nothing.
     - function rows: EN-low cycles with WE high and opposite data follow
       active writes and reads of four words, and any change of Q or of a
       stored word is a bit error
