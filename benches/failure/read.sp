Grolen column reads with a short sense window
* ============================================================================
*  read.sp  Short-window reads of many column samples
* ============================================================================
* grolen/failure_bench.py fills in the fields marked with at signs and runs
* the deck.

.option num_threads=1

.include @header@
.include @root@/cells/bitcell.spice
.include @root@/cells/precharge.spice
.include @root@/cells/column_mux.spice
.include @root@/cells/sense_amp.spice
.include @root@/cells/output_latch.spice
.include @root@/benches/failure/column.spice

* SAE follows the wordline by a fixed 25 ps at the buffer inputs, 51 ps
* between the 50% points at tt. The nominal read then has about 6 mV of
* margin at the SA input pair, against about 11 mV of mismatch sigma, so
* that about one read in five fails.
.param window = 25p

* ----------------------------------------------------------------------------
*  Supplies and edges
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

VPRE     pre_src  0  PWL(0 0 0.3n 0 0.4n {vdd})
VWL      wl_src   0  PWL(0 0 0.5n 0 0.6n {vdd})
VSTROBE  strobe   0  PWL(0 0 {0.5e-9 + window} 0 {0.6e-9 + window} {vdd})

* ----------------------------------------------------------------------------
*  Samples
* ----------------------------------------------------------------------------

@samples@

.save v(vdd) v(x0.wl15) v(x0.sae) @save@

* ----------------------------------------------------------------------------
*  Reads
* ----------------------------------------------------------------------------

* The mux isolates the SA inputs as SAE rises, and the falling tail pulls
* them down to about 0.55 V. That starves the input pair, so a latch near
* its flip point can take 2 ns to resolve at tt. The run ends 2.4 ns after
* SAE, and the bench runs a deck again to 6 ns when a latch is still between
* levels. A decision is SO minus SOB at the end.
.control
set num_threads=1
option klu
@shifts@
tran 25p @stop@
let half = v(vdd)[0] / 2
meas tran wl_half when v(x0.wl15)=$&half rise=1
meas tran sae_half when v(x0.sae)=$&half rise=1
let gap = sae_half - wl_half
echo "gap $&gap"
@decisions@
rusage traniter tranpoints
.endc

.end
