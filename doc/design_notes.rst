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
