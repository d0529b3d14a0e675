* ============================================================================
*  solver.spice  Integration and tolerance of the macro benches
* ============================================================================

* Gear at reltol 1e-3 takes half the iterations of the configuration's 1e-4
* on the 3,700-device macro, with the same figures. Every macro deck takes
* this tolerance and none sets its own.
.option method=gear reltol=1e-3

* One thread a run. The compiled device models otherwise spread their
* evaluation over every core: a 16-cycle function run took 281 s of CPU
* against 194 s on one thread, with the same iterations and figures.
.option num_threads=1
