Grolen model bench: bitline and sense-input capacitance of the column
* ============================================================================
*  capacitance.sp  Small-signal loads of the extracted column in a read
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VDD      vdd      0  {vdd}

* ----------------------------------------------------------------------------
*  Column in the read state
* ----------------------------------------------------------------------------
* Row 15 open, precharge off, even column selected, SAE low. Sources on the
* four inner nets hold the bias and carry the 1 MHz test signal.
Xcol     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd blp blbp
+        0 vdd 0 0 vdd vdd 0 so sob vdd 0 column
XMPP     blp      vdd vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XMPPB    blbp     vdd vdd vdd sg13_lv_pmos w=0.30u l=0.13u
VBL      xcol.bl_0   0  DC {vdd} AC 0
VSBL     xcol.sbl    0  DC {vdd} AC 0
VBLB     xcol.blb_0  0  DC {vdd} AC 0
VSBLB    xcol.sblb   0  DC {vdd} AC 0

$CELL_STATES

* ----------------------------------------------------------------------------
*  Loads at each level of the falling bitline
* ----------------------------------------------------------------------------
* Three runs a level: BL with its sense input (total load and the coupling
* to the BLB pair), the sense input alone (its capacitance and the mux
* conductance), and the BLB pair.
.control
foreach level $LEVELS
  alter vbl dc = $level
  alter vsbl dc = $level
  alter @vbl[acmag] = 1
  alter @vsbl[acmag] = 1
  ac lin 1 1meg 1meg
  let load = -imag(i(vbl) + i(vsbl)) / (2 * pi * 1e6)
  let coupling = imag(i(vblb) + i(vsblb)) / (2 * pi * 1e6)
  echo "level $level bitline $&load coupling $&coupling"
  alter @vbl[acmag] = 0
  ac lin 1 1meg 1meg
  let input = -imag(i(vsbl)) / (2 * pi * 1e6)
  let mutual = imag(i(vbl)) / (2 * pi * 1e6)
  let conductance = -real(i(vsbl))
  echo "level $level input $&input mutual $&mutual mux $&conductance"
  alter @vsbl[acmag] = 0
  alter @vblb[acmag] = 1
  alter @vsblb[acmag] = 1
  ac lin 1 1meg 1meg
  let other = -imag(i(vblb) + i(vsblb)) / (2 * pi * 1e6)
  echo "level $level other $&other"
  alter @vblb[acmag] = 0
  alter @vsblb[acmag] = 0
end
.endc

.end
