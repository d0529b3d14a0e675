Grolen control self-reset from forced power-up states
* ============================================================================
*  sense_startup.sp  control returns to idle with no clock edge
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param start_state = 1
.param stop_state  = 0
.param clk_state   = 0

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Static inputs
* ----------------------------------------------------------------------------

* EN and WE high, so a stray set pulse would start a write.
VCLK     clk_in   0  {clk_state * vdd}
Xclk     clk      clk_in    vddx 0 sg13g2_buf_2
Xen      en       vddx      vddx 0 sg13g2_buf_1
Xwe      we_r     vddx      vddx 0 sg13g2_buf_1
Xa0      a0_r     0         vddx 0 sg13g2_buf_1
Xa0_inv  a0_rn    a0_r      vdd  0 sg13g2_inv_1
Xmargin  margin_pin 0       vddx 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
*  Control, replica and loads
* ----------------------------------------------------------------------------

Xcontrol clk en we_r a0_r a0_rn margin_pin rdone pre_n wlen rwlb sae wen rsel0_n rsel1_n wsel0 wsel1 vdd 0 control

Xdriver  rwlb     rwl    vdd  0   wordline_driver
Xreplica rwl pre_n rdone vdd 0 replica

* estimated loads of the array nets
XCpre    pre_n    0  cparasitic c=60f
XCwlen   wlen     0  cparasitic c=30f
XCsae    sae      0  cparasitic c=40f
XCwen    wen      0  cparasitic c=30f
XCrs0    rsel0_n  0  cparasitic c=30f
XCrs1    rsel1_n  0  cparasitic c=30f
XCws0    wsel0    0  cparasitic c=30f
XCws1    wsel1    0  cparasitic c=30f

* Every node not named here starts at 0 V, the replica bitline included.
.ic v(xcontrol.start)={start_state * vdd} v(xcontrol.start_b)={(1 - start_state) * vdd}
.ic v(xcontrol.stop)={stop_state * vdd} v(xcontrol.stop_b)={(1 - stop_state) * vdd}
.ic v(clk)={clk_state * vdd} v(en)={vdd} v(we_r)={vdd} v(a0_rn)={vdd}

.save v(pre_n) v(wlen) v(rwlb) v(sae) v(wen) v(wsel0) v(wsel1) v(rsel0_n) v(rsel1_n) v(vdd)

* ----------------------------------------------------------------------------
*  Cases
* ----------------------------------------------------------------------------

* An output counts as an error if it is not idle 20 ns after the start.
.control
set num_threads=1
set total = 0
foreach clk_case 0 1
  foreach start_case 0 1
    foreach stop_case 0 1
      alterparam clk_state = $clk_case
      alterparam start_state = $start_case
      alterparam stop_state = $stop_case
      reset
      tran 20p 20n uic
      let last = length(v(vdd)) - 1
      let high = 0.9 * v(vdd)[last]
      let low  = 0.1 * v(vdd)[last]
      let bad = (v(pre_n)[last] gt low) + (v(wlen)[last] gt low) + (v(rwlb)[last] lt high)
      let bad = bad + (v(sae)[last] gt low) + (v(wen)[last] gt low)
      let bad = bad + (v(wsel0)[last] gt low) + (v(wsel1)[last] gt low)
      let bad = bad + (v(rsel0_n)[last] lt high) + (v(rsel1_n)[last] lt high)
      set case_count = $&bad
      echo "case clk $clk_case start $start_case stop $stop_case, outputs not idle $case_count"
      let sum = $total + $case_count
      set total = $&sum
      destroy all
    end
  end
end
echo "startup_errors = $total"
.endc

.end
