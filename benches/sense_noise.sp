Grolen sense amplifier input-referred noise
* ============================================================================
*  sense_noise.sp  sense amplifier noise estimate from .noise
* ============================================================================

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate from .noise at one DC bias of a
* clocked circuit, not a simulation of the strobed latch.
*
* Bias: both inputs at VDD - 70 mV, as in the offset search, and the start of
* the integration phase, when the input pair decides. At that moment the
* latch and the pair drains are still near VDD and the cross-coupled NMOS are
* off. A DC solution with SAE fully high does not hold that state, because the
* regenerative pair then settles at its balanced point and leaves the input
* pair in triode with a few mV across it. SAE is therefore stepped up from
* 0.30 VDD and left at the highest level at which the reset devices still hold
* the latch within 0.1 V of VDD and the pair keeps 0.15 V from drain to
* source. The tail then conducts well below its current at full drive, so the
* input pair has less gm than in a read and the estimate is high.
*
* Band: the pair integrates for about 0.1 ns from SAE until the drains have
* fallen by one threshold and the latch takes over, which passes noise up to
* 1 / (2 x 0.1 ns) = 5 GHz. Below 10 MHz, one access per cycle at 100 MHz,
* flicker noise moves slower than ten cycles and is counted with the offset.

.param vcm = {vdd - 0.07}

* ----------------------------------------------------------------------------
*  Supplies and inputs
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}

* The 2 kOhm drive of the offset search stands for the bitline, so its
* thermal noise is counted as well.
VBL      bl_src   0  DC {vcm} AC 1
VBLB     blb_src  0  DC {vcm}
XRbl     bl_src   sbl   Rparasitic r=2k
XRblb    blb_src  sblb  Rparasitic r=2k

* ----------------------------------------------------------------------------
*  Sense amplifier and its load
* ----------------------------------------------------------------------------

VSAE     sae      0  {0.3 * vdd}
Xsense   sbl sblb sae so sob vdd 0 sense_amp
Xlatch   so sob q vdd 0 output_latch
XCso     so       0  cparasitic c=5f
XCsob    sob      0  cparasitic c=5f

.nodeset v(xlatch.y)=0 v(xlatch.x)={vdd}

* ----------------------------------------------------------------------------
*  Noise
* ----------------------------------------------------------------------------

* KLU is left off because it breaks .noise.
.control
set num_threads=1

* SAE level
let supply = @vdd[dc]
let chosen = 0
foreach share 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50
  let level = $share * supply
  alter vsae dc = $&level
  op
  let held = v(xsense.latch) gt supply - 0.1
  let saturated = v(xsense.drain) - v(xsense.tail) gt 0.15
  if held and saturated
    let chosen = level
  end
  destroy all
end
if chosen eq 0
  echo "no SAE level holds the latch in reset with the pair in saturation"
  quit 1
end
alter vsae dc = $&chosen
op
let drain_v = v(xsense.drain)
let tail_v  = v(xsense.tail)
echo "bias: SAE at $&chosen V, drains at $&drain_v V, tail at $&tail_v V"
destroy all

noise v(xsense.drain, xsense.drainb) vbl dec 20 10meg 5g
setplot noise2
let noise = inoise_total * 1e6
echo "estimate from .noise at a DC bias, 10 MHz to 5 GHz, not a periodic noise analysis"
echo "noise_uv = $&noise"
.endc

.end
