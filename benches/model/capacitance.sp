Grolen model bench: bitline and sense-input capacitance of the column
* ============================================================================
*  capacitance.sp  Small-signal loads of the extracted column in a read
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/replica_cell.spice
.include $ROOT/cells/precharge.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/array.spice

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
*  Replica bitline in a read
* ----------------------------------------------------------------------------
* Normal mode (RWL2 low) and margin mode. The sense gate is armed with SAE
* held low, as it stays until the trip under its 80 fF, so its input
* counts without a Miller share that SAE could not follow.
Xrep     vdd 0   vdd rbl   vdd 0 replica_column
Xgate    rbl   0   0     rdone   vdd 0 replica
Xmar     vdd vdd vdd rblm  vdd 0 replica_column
Xgatem   rblm  0   0     rdonem  vdd 0 replica
VRBL     rbl      0  DC {vdd} AC 0
VRBLM    rblm     0  DC {vdd} AC 0

* The replica's BLB side has no driven path with precharge off, and at ss
* and -40 C the operating point failed on it and fell back to a transient
* one. A 1 TOhm shunt on every node settles it and moves no load figure.
.option rshunt=1e12

* ----------------------------------------------------------------------------
*  Loads at each level of the falling bitline
* ----------------------------------------------------------------------------
* Three runs a level: BL with its sense input (total load and the coupling
* to the BLB pair) and the two replica bitlines, the sense input alone (its
* capacitance and the mux conductance), and the BLB pair.
.control
foreach level $LEVELS
  alter vbl dc = $level
  alter vsbl dc = $level
  alter vrbl dc = $level
  alter vrblm dc = $level
  alter @vbl[acmag] = 1
  alter @vsbl[acmag] = 1
  alter @vrbl[acmag] = 1
  alter @vrblm[acmag] = 1
  ac lin 1 1meg 1meg
  let load = -imag(i(vbl) + i(vsbl)) / (2 * pi * 1e6)
  let coupling = imag(i(vblb) + i(vsblb)) / (2 * pi * 1e6)
  echo "level $level bitline $&load coupling $&coupling"
  let replica = -imag(i(vrbl)) / (2 * pi * 1e6)
  let margin = -imag(i(vrblm)) / (2 * pi * 1e6)
  echo "level $level replica $&replica margin $&margin"
  alter @vrbl[acmag] = 0
  alter @vrblm[acmag] = 0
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
