* ============================================================================
*  control.spice  self-timed access control
* ============================================================================

.subckt control CLK EN WE_R A0_R A0_RN MARGIN RDONE PRE_N WLEN RWLB SAE WEN RSEL0_N RSEL1_N WSEL0 WSEL1 VDD VSS

* ----------------------------------------------------------------------------
*  Clock pulse and start latch
* ----------------------------------------------------------------------------

* set pulse
* The pulse lasts three inverter delays (0.25 ns at ss), so EN must be held
* that long after the rising CLK edge.
XMpd1_n        pulse_1    CLK        VSS        VSS sg13_lv_nmos w=0.30u l=0.13u   $ light load on the CLK pin
XMpd1_p        pulse_1    CLK        VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ light load on the CLK pin
XMpd2_n        pulse_2    pulse_1    VSS        VSS sg13_lv_nmos w=0.30u l=0.13u   $ pulse stage, FO1 27 ps at tt (tables/inverter_delay.txt)
XMpd2_p        pulse_2    pulse_1    VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ pulse stage, FO1 27 ps at tt (tables/inverter_delay.txt)
XMpd3_n        clk_late_b pulse_2    VSS        VSS sg13_lv_nmos w=0.30u l=0.13u   $ pulse stage, FO1 27 ps at tt (tables/inverter_delay.txt)
XMpd3_p        clk_late_b pulse_2    VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ pulse stage, FO1 27 ps at tt (tables/inverter_delay.txt)
XMsetn_n0      setn_0     EN         VSS        VSS sg13_lv_nmos w=2.40u l=0.13u   $ stack of 3, drives the start latch fast
XMsetn_n1      setn_1     clk_late_b setn_0     VSS sg13_lv_nmos w=2.40u l=0.13u   $ stack of 3, drives the start latch fast
XMsetn_n2      set_b      CLK        setn_1     VSS sg13_lv_nmos w=2.40u l=0.13u   $ stack of 3, drives the start latch fast
XMsetn_p0      set_b      CLK        VDD        VDD sg13_lv_pmos w=1.20u l=0.13u   $ stack of 3, drives the start latch fast
XMsetn_p1      set_b      clk_late_b VDD        VDD sg13_lv_pmos w=1.20u l=0.13u   $ stack of 3, drives the start latch fast
XMsetn_p2      set_b      EN         VDD        VDD sg13_lv_pmos w=1.20u l=0.13u   $ stack of 3, drives the start latch fast

* start latch
* Cleared by the end of the access, never by CLK, so the clock may stay
* high for the whole cycle.
XMstartn_n0    startn_0   start_b    VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ start fans out to five gates
XMstartn_n1    start      set_b      startn_0   VSS sg13_lv_nmos w=2.00u l=0.13u   $ start fans out to five gates
XMstartn_p0    start      set_b      VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ start fans out to five gates
XMstartn_p1    start      start_b    VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ start fans out to five gates
XMstartbn_n0   startbn_0  clear_b    VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMstartbn_n1   start_b    start      startbn_0  VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMstartbn_p0   start_b    start      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMstartbn_p1   start_b    clear_b    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter

* ----------------------------------------------------------------------------
*  Sense timing
* ----------------------------------------------------------------------------

* delay segment, bypassed by MARGIN
* Sized at tt to two thirds of the margin-mode WL to SAE time (0.19 ns).
XMsd1_n        segment_1  RDONE      VSS        VSS sg13_lv_nmos w=0.30u l=0.13u   $ segment stage, 0.10 ns in all at tt
XMsd1_p        segment_1  RDONE      VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ segment stage, 0.10 ns in all at tt
XMsd2_n        rdone_late segment_1  VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ drives the trip and sense gates, fan-out 5
XMsd2_p        rdone_late segment_1  VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ drives the trip and sense gates, fan-out 5

* trip
* Falls with RDONE in both modes, so SAE ends as soon as the replica
* bitline is precharged.
XMtripg_na     trip_b     RDONE      tripg_x    VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMtripg_nb     tripg_x    MARGIN     VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMtripg_nc     tripg_x    rdone_late VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMtripg_pa     trip_b     RDONE      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMtripg_pb     trip_b     MARGIN     tripg_y    VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMtripg_pc     tripg_y    rdone_late VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMtripi_n      trip       trip_b     VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ stop and write extension only
XMtripi_p      trip       trip_b     VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stop and write extension only

* write extension
* About 0.9 ns at sf, three times the 0.3 ns cell flip time at sf.
XMwx1_n        extend_1   trip       VSS        VSS sg13_lv_nmos w=0.30u l=0.13u   $ light load on trip
XMwx1_p        extend_1   trip       VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ light load on trip
XMwx2_n        extend_2   extend_1   VSS        VSS sg13_lv_nmos w=0.30u l=0.50u   $ long L, write extension stage
XMwx2_p        extend_2   extend_1   VDD        VDD sg13_lv_pmos w=0.60u l=0.50u   $ long L, write extension stage
XMwx3_n        extend_3   extend_2   VSS        VSS sg13_lv_nmos w=0.30u l=0.50u   $ long L, write extension stage
XMwx3_p        extend_3   extend_2   VDD        VDD sg13_lv_pmos w=0.60u l=0.50u   $ long L, write extension stage
XMwx4_n        extend_4   extend_3   VSS        VSS sg13_lv_nmos w=0.30u l=0.50u   $ long L, write extension stage
XMwx4_p        extend_4   extend_3   VDD        VDD sg13_lv_pmos w=0.60u l=0.50u   $ long L, write extension stage
XMwx5_n        extend_5   extend_4   VSS        VSS sg13_lv_nmos w=0.30u l=0.50u   $ long L, write extension stage
XMwx5_p        extend_5   extend_4   VDD        VDD sg13_lv_pmos w=0.60u l=0.50u   $ long L, write extension stage
XMwx6_n        trip_late  extend_5   VSS        VSS sg13_lv_nmos w=0.30u l=0.50u   $ long L, write extension stage
XMwx6_p        trip_late  extend_5   VDD        VDD sg13_lv_pmos w=0.60u l=0.50u   $ long L, write extension stage

* stop request, after trip for reads and after the extension for writes
XMreadi_n      read       WE_R       VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter, FO4 76 ps at tt
XMreadi_p      read       WE_R       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter, FO4 76 ps at tt
XMselg_na      stop_set_b trip       selg_x     VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMselg_nb      selg_x     read       VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMselg_nc      selg_x     trip_late  VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMselg_pa      stop_set_b trip       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMselg_pb      stop_set_b read       selg_y     VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMselg_pc      selg_y     trip_late  VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMseli_n       stop_set   stop_set_b VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter
XMseli_p       stop_set   stop_set_b VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter

* stop latch, held clear while start is low
XMstopg_na     stop_b     start      stopg_x    VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMstopg_nb     stopg_x    stop_set   VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMstopg_nc     stopg_x    stop       VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMstopg_pa     stop_b     start      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMstopg_pb     stop_b     stop_set   stopg_y    VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMstopg_pc     stopg_y    stop       VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMstopi_n      stop       stop_b     VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter
XMstopi_p      stop       stop_b     VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter

* clear once RDONE has fallen again
XMrdi_n        rdone_b    RDONE      VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter
XMrdi_p        rdone_b    RDONE      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter
XMclearn_n0    clearn_0   rdone_b    VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMclearn_n1    clear_b    stop       clearn_0   VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMclearn_p0    clear_b    stop       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMclearn_p1    clear_b    rdone_b    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter

* ----------------------------------------------------------------------------
*  Access window
* ----------------------------------------------------------------------------

* delayed start
* WLEN and the column selects wait for two slow stages after start, until the
* address registers and predecode have settled, to avoid a glitch on the
* previous row.
XMsl1_n        late_1     start      VSS        VSS sg13_lv_nmos w=0.50u l=0.26u   $ long L, covers register and predecode
XMsl1_p        late_1     start      VDD        VDD sg13_lv_pmos w=1.00u l=0.26u   $ long L, covers register and predecode
XMsl2_n        start_late late_1     VSS        VSS sg13_lv_nmos w=0.50u l=0.26u   $ long L, covers register and predecode
XMsl2_p        start_late late_1     VDD        VDD sg13_lv_pmos w=1.00u l=0.26u   $ long L, covers register and predecode
XMgon_n0       gon_0      stop_b     VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, drives WLEN and go
XMgon_n1       go_b       start_late gon_0      VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, drives WLEN and go
XMgon_p0       go_b       start_late VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, drives WLEN and go
XMgon_p1       go_b       stop_b     VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, drives WLEN and go
XMgoi_n        go         go_b       VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ fans out to five gates
XMgoi_p        go         go_b       VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ fans out to five gates

* precharge, released straight from start
XMactn_n0      actn_0     stop_b     VSS        VSS sg13_lv_nmos w=2.40u l=0.13u   $ stack of 2, taper 4 toward PRE_N
XMactn_n1      active_b   start      actn_0     VSS sg13_lv_nmos w=2.40u l=0.13u   $ stack of 2, taper 4 toward PRE_N
XMactn_p0      active_b   start      VDD        VDD sg13_lv_pmos w=2.40u l=0.13u   $ stack of 2, taper 4 toward PRE_N
XMactn_p1      active_b   stop_b     VDD        VDD sg13_lv_pmos w=2.40u l=0.13u   $ stack of 2, taper 4 toward PRE_N
XMpreo_n       PRE_N      active_b   VSS        VSS sg13_lv_nmos w=4.00u l=0.13u   $ 17 precharge cells and wire, 60 fF
XMpreo_p       PRE_N      active_b   VDD        VDD sg13_lv_pmos w=8.00u l=0.13u   $ 17 precharge cells and wire, 60 fF

* wordline enable
XMwleno_n      WLEN       go_b       VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ 16 decoder NAND inputs and wire, 30 fF
XMwleno_p      WLEN       go_b       VDD        VDD sg13_lv_pmos w=4.00u l=0.13u   $ 16 decoder NAND inputs and wire, 30 fF

* replica wordline
* RWLB goes through a NAND2 like the decoder output, so RWL rises with the
* real wordline.
XMrwl_n0       RWLB       WLEN       rwl_x      VSS sg13_lv_nmos w=1.20u l=0.13u   $ as the decoder output NAND2
XMrwl_n1       rwl_x      VDD        VSS        VSS sg13_lv_nmos w=1.20u l=0.13u   $ as the decoder output NAND2
XMrwl_p0       RWLB       WLEN       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ as the decoder output NAND2
XMrwl_p1       RWLB       VDD        VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ as the decoder output NAND2

* sense enable
* Two stages from RDONE: a gate that also holds the read enable, then the
* SAE inverter.
XMsaebn_n0     saebn_0    read       VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMsaebn_n1     sae_block  start      saebn_0    VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMsaebn_p0     sae_block  start      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMsaebn_p1     sae_block  read       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMsaei_n       sae_enable sae_block  VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter
XMsaei_p       sae_enable sae_block  VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter
XMsense_na     sense_b    RDONE      sense_x    VSS sg13_lv_nmos w=3.00u l=0.13u   $ stack of 3, drives the SAE inverter, fan-out 4
XMsense_nb     sense_x    sae_enable sense_y    VSS sg13_lv_nmos w=3.00u l=0.13u   $ stack of 3, drives the SAE inverter, fan-out 4
XMsense_nc     sense_y    MARGIN     VSS        VSS sg13_lv_nmos w=3.00u l=0.13u   $ stack of 3, drives the SAE inverter, fan-out 4
XMsense_nd     sense_y    rdone_late VSS        VSS sg13_lv_nmos w=3.00u l=0.13u   $ stack of 3, drives the SAE inverter, fan-out 4
XMsense_pa     sense_b    RDONE      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ falling SAE only, not timed
XMsense_pb     sense_b    sae_enable VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ falling SAE only, not timed
XMsense_pc     sense_b    MARGIN     sense_z    VDD sg13_lv_pmos w=2.00u l=0.13u   $ falling SAE only, not timed
XMsense_pd     sense_z    rdone_late VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ falling SAE only, not timed
XMsaeo_n       SAE        sense_b    VSS        VSS sg13_lv_nmos w=3.00u l=0.13u   $ 8 SA tails and wire, 40 fF
XMsaeo_p       SAE        sense_b    VDD        VDD sg13_lv_pmos w=8.00u l=0.13u   $ 8 SA tails and wire, 40 fF

* ----------------------------------------------------------------------------
*  Column select and write enable
* ----------------------------------------------------------------------------

* write
XMwenn_n0      wenn_0     WE_R       VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMwenn_n1      wen_b      go         wenn_0     VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMwenn_p0      wen_b      go         VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMwenn_p1      wen_b      WE_R       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMweno_n       WEN        wen_b      VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ 8 write drivers and wire, 30 fF
XMweno_p       WEN        wen_b      VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ 8 write drivers and wire, 30 fF
XMws0n_n0      ws0n_0     A0_RN      VSS        VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMws0n_n1      ws0n_1     WE_R       ws0n_0     VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMws0n_n2      wsel0_b    go         ws0n_1     VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMws0n_p0      wsel0_b    go         VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMws0n_p1      wsel0_b    WE_R       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMws0n_p2      wsel0_b    A0_RN      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMws0o_n       WSEL0      wsel0_b    VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ 16 write pass gates and wire, 30 fF
XMws0o_p       WSEL0      wsel0_b    VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ 16 write pass gates and wire, 30 fF
XMws1n_n0      ws1n_0     A0_R       VSS        VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMws1n_n1      ws1n_1     WE_R       ws1n_0     VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMws1n_n2      wsel1_b    go         ws1n_1     VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMws1n_p0      wsel1_b    go         VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMws1n_p1      wsel1_b    WE_R       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMws1n_p2      wsel1_b    A0_R       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMws1o_n       WSEL1      wsel1_b    VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ 16 write pass gates and wire, 30 fF
XMws1o_p       WSEL1      wsel1_b    VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ 16 write pass gates and wire, 30 fF

* read
* RSEL0_N and RSEL1_N rise one stage after sense_b, with SAE, so the mux
* isolates the SA before kickback can reach the bitlines through mismatched
* pass gates. Both stay low while idle, so the SA inputs are precharged with
* the bitlines. Left floating after a read, the low input pulled the next
* read's high bitline down by about 190 mV when the mux opened.
XMidle_n       idle       start      VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ drives two AOI21 inputs, 20 um of gate
XMidle_p       idle       start      VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ drives two AOI21 inputs, 20 um of gate
XMrs0n_n0      rs0n_0     A0_RN      VSS        VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs0n_n1      rs0n_1     read       rs0n_0     VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs0n_n2      rsel0_b    go         rs0n_1     VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs0n_p0      rsel0_b    go         VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs0n_p1      rsel0_b    read       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs0n_p2      rsel0_b    A0_RN      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs0i_n       rsel0      rsel0_b    VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter
XMrs0i_p       rsel0      rsel0_b    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter
XMrs0o_n0      RSEL0_N    rsel0      rs0o_x     VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, 16 read pass gates and wire, 30 fF
XMrs0o_n1      rs0o_x     sense_b    VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, 16 read pass gates and wire, 30 fF
XMrs0o_n2      RSEL0_N    idle       VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ opens the mux while idle, 16 read pass gates and wire
XMrs0o_p0      RSEL0_N    rsel0      rs0o_y     VDD sg13_lv_pmos w=2.00u l=0.13u   $ 16 read pass gates and wire, 30 fF
XMrs0o_p1      RSEL0_N    sense_b    rs0o_y     VDD sg13_lv_pmos w=5.00u l=0.13u   $ closing edge, 12 ps after SAE at tt
XMrs0o_p2      rs0o_y     idle       VDD        VDD sg13_lv_pmos w=8.00u l=0.13u   $ series with the closing edge, 1.6 times its width
XMrs1n_n0      rs1n_0     A0_R       VSS        VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs1n_n1      rs1n_1     read       rs1n_0     VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs1n_n2      rsel1_b    go         rs1n_1     VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs1n_p0      rsel1_b    go         VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs1n_p1      rsel1_b    read       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs1n_p2      rsel1_b    A0_R       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 3, sized to a unit inverter
XMrs1i_n       rsel1      rsel1_b    VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter
XMrs1i_p       rsel1      rsel1_b    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter
XMrs1o_n0      RSEL1_N    rsel1      rs1o_x     VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, 16 read pass gates and wire, 30 fF
XMrs1o_n1      rs1o_x     sense_b    VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, 16 read pass gates and wire, 30 fF
XMrs1o_n2      RSEL1_N    idle       VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ opens the mux while idle, 16 read pass gates and wire
XMrs1o_p0      RSEL1_N    rsel1      rs1o_y     VDD sg13_lv_pmos w=2.00u l=0.13u   $ 16 read pass gates and wire, 30 fF
XMrs1o_p1      RSEL1_N    sense_b    rs1o_y     VDD sg13_lv_pmos w=5.00u l=0.13u   $ closing edge, 12 ps after SAE at tt
XMrs1o_p2      rs1o_y     idle       VDD        VDD sg13_lv_pmos w=8.00u l=0.13u   $ series with the closing edge, 1.6 times its width

.ends control
