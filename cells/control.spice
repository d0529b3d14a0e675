* ============================================================================
*  control.spice  self-timed access control
* ============================================================================

.subckt control CLK EN WE_R A0_R A0_RN RDONE SAE SO_REF SOB_REF PRE_N WLEN ARM_B KILL_B WEN RSEL0_N RSEL1_N WSEL0 WSEL1 VDD VSS

* ----------------------------------------------------------------------------
*  Clock pulse and start latch
* ----------------------------------------------------------------------------

* set pulse
* The pulse ends as soon as the start latch holds itself (start_b low), so
* EN is sampled for only the latch's set time. The window of five slow
* stages caps it if the latch never sets, and is at least twice the set
* time at every corner (control bench).
XMpd1_n        pulse_1    CLK        VSS        VSS sg13_lv_nmos w=0.30u l=0.13u   $ light load on the CLK pin
XMpd1_p        pulse_1    CLK        VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ light load on the CLK pin
XMpd2_n        pulse_2    pulse_1    VSS        VSS sg13_lv_nmos w=0.30u l=0.26u   $ window stage, long L
XMpd2_p        pulse_2    pulse_1    VDD        VDD sg13_lv_pmos w=0.60u l=0.26u   $ window stage, long L
XMpd3_n        pulse_3    pulse_2    VSS        VSS sg13_lv_nmos w=0.30u l=0.26u   $ window stage, long L
XMpd3_p        pulse_3    pulse_2    VDD        VDD sg13_lv_pmos w=0.60u l=0.26u   $ window stage, long L
XMpd4_n        pulse_4    pulse_3    VSS        VSS sg13_lv_nmos w=0.30u l=0.26u   $ window stage, long L
XMpd4_p        pulse_4    pulse_3    VDD        VDD sg13_lv_pmos w=0.60u l=0.26u   $ window stage, long L
XMpd5_n        clk_late_b pulse_4    VSS        VSS sg13_lv_nmos w=0.30u l=0.13u   $ drives the set stack
XMpd5_p        clk_late_b pulse_4    VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ drives the set stack
XMsetn_n0      setn_0     EN         VSS        VSS sg13_lv_nmos w=2.40u l=0.13u   $ stack of 4, drives the start latch fast
XMsetn_n1      setn_1     clk_late_b setn_0     VSS sg13_lv_nmos w=2.40u l=0.13u   $ stack of 4, drives the start latch fast
XMsetn_n2      setn_2     start_b    setn_1     VSS sg13_lv_nmos w=2.40u l=0.13u   $ stack of 4, drives the start latch fast
XMsetn_n3      set_b      CLK        setn_2     VSS sg13_lv_nmos w=2.40u l=0.13u   $ stack of 4, drives the start latch fast
XMsetn_p0      set_b      CLK        VDD        VDD sg13_lv_pmos w=0.80u l=0.13u   $ restores set_b, not timed
XMsetn_p1      set_b      clk_late_b VDD        VDD sg13_lv_pmos w=0.80u l=0.13u   $ restores set_b, not timed
XMsetn_p2      set_b      EN         VDD        VDD sg13_lv_pmos w=0.80u l=0.13u   $ restores set_b, not timed
XMsetn_p3      set_b      start_b    VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ ends the pulse on the latch's acknowledgement

* start latch
* Cleared by the end of the access, never by CLK, so the clock may stay
* high for the whole cycle. The latch pair is kept light so that it holds
* itself, and ends the set pulse, within two gate delays. A two-stage buffer
* carries start to its fan-out.
XMlatn_n0      latn_0     start_b    VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ clear edge only, light load on start_b
XMlatn_n1      start_set  set_b      latn_0     VSS sg13_lv_nmos w=1.00u l=0.13u   $ clear edge only, light load on set_b
XMlatn_p0      start_set  set_b      VDD        VDD sg13_lv_pmos w=3.00u l=0.13u   $ set edge, FO 2 into 6 fF
XMlatn_p1      start_set  start_b    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ holds the set state
XMstartbn_n0   startbn_0  clear_b    VSS        VSS sg13_lv_nmos w=4.00u l=0.13u   $ stack of 2, acknowledgement edge into 6 fF
XMstartbn_n1   start_b    start_set  startbn_0  VSS sg13_lv_nmos w=4.00u l=0.13u   $ stack of 2, acknowledgement edge into 6 fF
XMstartbn_p0   start_b    start_set  VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ clear edge, not timed
XMstartbn_p1   start_b    clear_b    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ clear edge, not timed
XMstartx_n     start_x    start_set  VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ light load on the latch
XMstartx_p     start_x    start_set  VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ light load on the latch
XMstart_n      start      start_x    VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ start fans out to five gates, 15 fF
XMstart_p      start      start_x    VDD        VDD sg13_lv_pmos w=4.00u l=0.13u   $ start fans out to five gates, 15 fF

* ----------------------------------------------------------------------------
*  Sense timing
* ----------------------------------------------------------------------------

* trip, from the replica's detector
XMtripb_n      trip_b     RDONE      VSS        VSS sg13_lv_nmos w=0.30u l=0.13u   $ unit logic inverter, light load on RDONE
XMtripb_p      trip_b     RDONE      VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ unit logic inverter, light load on RDONE
XMtripi_n      trip       trip_b     VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ stop and write extension only
XMtripi_p      trip       trip_b     VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stop and write extension only

* write extension
* About 1.9 ns at ss and -40 C, five times the 0.35 ns cell flip time on
* the drawn column (write time bench).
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

* sense amplifiers resolved
* SO_REF and SOB_REF are bit 0's amplifier outputs, both low until its latch
* has separated them by a gate threshold.
XMresn_a       resolved_b SO_REF     VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ closes the read mux, 12 fF
XMresn_b       resolved_b SOB_REF    VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ closes the read mux, 12 fF
XMresp_a       resolved_b SO_REF     resp_x     VDD sg13_lv_pmos w=1.00u l=0.13u   $ reset edge, not timed
XMresp_b       resp_x     SOB_REF    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ reset edge, not timed
XMresi_n       resolved   resolved_b VSS        VSS sg13_lv_nmos w=0.30u l=0.13u   $ unit logic inverter
XMresi_p       resolved   resolved_b VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ unit logic inverter

* stop request
* A read stops once the amplifiers have resolved, so precharge never returns
* through a read mux that is still open. A write stops after the extension.
XMreadi_n      read       WE_R       VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter, FO4 76 ps at tt
XMreadi_p      read       WE_R       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter, FO4 76 ps at tt
XMselg_na      stop_set_b trip       selg_w     VSS sg13_lv_nmos w=1.00u l=0.13u   $ write stack of 2, sized to a unit inverter
XMselg_nb      selg_w     trip_late  VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ write stack of 2
XMselg_nc      stop_set_b read       selg_r     VSS sg13_lv_nmos w=1.00u l=0.13u   $ read stack of 2, sized to a unit inverter
XMselg_nd      selg_r     resolved   VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ read stack of 2
XMselg_pa      selg_y     trip       VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ series-parallel pull-up, not timed
XMselg_pb      selg_y     trip_late  VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ series-parallel pull-up, not timed
XMselg_pc      stop_set_b read       selg_y     VDD sg13_lv_pmos w=2.00u l=0.13u   $ series-parallel pull-up, not timed
XMselg_pd      stop_set_b resolved   selg_y     VDD sg13_lv_pmos w=2.00u l=0.13u   $ series-parallel pull-up, not timed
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

* clear once the replica bitline is restored
XMrdi_n        rdone_b    RDONE      VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter
XMrdi_p        rdone_b    RDONE      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter
XMclearn_n0    clearn_0   rdone_b    VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMclearn_n1    clear_b    stop       clearn_0   VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMclearn_p0    clear_b    stop       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMclearn_p1    clear_b    rdone_b    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter

* ----------------------------------------------------------------------------
*  Access window
* ----------------------------------------------------------------------------

* wordline enable
* WLEN leaves the start latch through one NAND2 and the output inverter, so
* it follows CLK by about the address register's clock-to-Q, once the
* address is stable at the predecoders. In a read the wordline closes with
* the kill, a write keeps it open until the stop.
XMwok_na       wl_ok      stop       VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ NOR2, ends WLEN, not timed
XMwok_nb       wl_ok      kill_x     VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ NOR2, ends WLEN with the kill
XMwok_pa       wl_ok      stop       wok_x      VDD sg13_lv_pmos w=1.00u l=0.13u   $ static before the access
XMwok_pb       wok_x      kill_x     VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ static before the access
XMwlenn_n0     wlenn_0    wl_ok      VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, unit pull-down of 1 um
XMwlenn_n1     wlen_b     start_set  wlenn_0    VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, start_set at the output side
XMwlenn_p0     wlen_b     start_set  VDD        VDD sg13_lv_pmos w=0.60u l=0.13u   $ WLEN fall at the clear, not timed
XMwlenn_p1     wlen_b     wl_ok      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ WLEN fall at the kill or stop
XMwleno_n      WLEN       wlen_b     VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ 6 predecoder NAND3 inputs and the precharge gate, 16 fF
XMwleno_p      WLEN       wlen_b     VDD        VDD sg13_lv_pmos w=4.00u l=0.13u   $ 6 predecoder NAND3 inputs and the precharge gate, 16 fF

* access, for the write enable and column selects
XMgon_n0       gon_0      stop_b     VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, drives go
XMgon_n1       go_b       start      gon_0      VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, drives go
XMgon_p0       go_b       start      VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, drives go
XMgon_p1       go_b       stop_b     VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ stack of 2, drives go
XMgoi_n        go         go_b       VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ fans out to five gates
XMgoi_p        go         go_b       VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ fans out to five gates
XMgoh_n        go_hold    go         VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ holds both read selects open until go
XMgoh_p        go_hold    go         VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ holds both read selects open until go

* precharge
* Released by WLEN, so the bitlines float only from the wordline enable on,
* and held off by start until the stop, after WLEN has fallen in a read.
XMactn_w       active_b   WLEN       VSS        VSS sg13_lv_nmos w=1.20u l=0.13u   $ AOI21, light load on WLEN
XMactn_n1      active_b   start      actn_0     VSS sg13_lv_nmos w=2.40u l=0.13u   $ AOI21 stack of 2
XMactn_n0      actn_0     stop_b     VSS        VSS sg13_lv_nmos w=2.40u l=0.13u   $ AOI21 stack of 2
XMactn_pw      actp_0     WLEN       VDD        VDD sg13_lv_pmos w=2.40u l=0.13u   $ restores precharge at the stop, not timed
XMactn_p1      active_b   start      actp_0     VDD sg13_lv_pmos w=2.40u l=0.13u   $ restores precharge at the stop, not timed
XMactn_p0      active_b   stop_b     actp_0     VDD sg13_lv_pmos w=2.40u l=0.13u   $ restores precharge at the stop, not timed
XMpreo_n       PRE_N      active_b   VSS        VSS sg13_lv_nmos w=4.00u l=0.13u   $ 17 precharge cells and wire, 60 fF
XMpreo_p       PRE_N      active_b   VDD        VDD sg13_lv_pmos w=8.00u l=0.13u   $ 17 precharge cells and wire, 60 fF

* sense arm
* ARM_B is low through a read access, and the replica's sense gate fires
* SAE from the replica bitline alone.
XMsaebn_n0     saebn_0    read       VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, the sense gate header, 25 fF
XMsaebn_n1     ARM_B      start      saebn_0    VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, the sense gate header, 25 fF
XMsaebn_p0     ARM_B      start      VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ disarms after the clear, not timed
XMsaebn_p1     ARM_B      read       VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ disarms after the clear, not timed

* wordline kill
* KILL_B closes the wordlines three stages after SAE in a read. A write
* closes them the same way at the end of its extension, so the wordline is
* down before precharge returns. SAE is low outside reads.
XMsense_ns     sense_b    SAE        VSS        VSS sg13_lv_nmos w=4.00u l=0.13u   $ AOI21 read input, 6 fF on SAE
XMsense_nc     sense_b    trip       sense_w    VSS sg13_lv_nmos w=1.00u l=0.13u   $ AOI21 write stack, not critical
XMsense_nd     sense_w    trip_late  VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ AOI21 write stack
XMsense_ps     sense_y    SAE        VDD        VDD sg13_lv_pmos w=2.00u l=0.13u   $ kill release, not timed
XMsense_pc     sense_b    trip       sense_y    VDD sg13_lv_pmos w=2.00u l=0.13u   $ kill release, not timed
XMsense_pd     sense_b    trip_late  sense_y    VDD sg13_lv_pmos w=2.00u l=0.13u   $ kill release, not timed
XMkillx_n      kill_x     sense_b    VSS        VSS sg13_lv_nmos w=4.00u l=0.13u   $ FO 3 into the KILL_B inverter
XMkillx_p      kill_x     sense_b    VDD        VDD sg13_lv_pmos w=8.00u l=0.13u   $ FO 3 into the KILL_B inverter
XMkill_n       KILL_B     kill_x     VSS        VSS sg13_lv_nmos w=28.0u l=0.13u ng=4 $ 17 wordline drivers and wire, 150 fF
XMkill_p       KILL_B     kill_x     VDD        VDD sg13_lv_pmos w=8.00u l=0.13u ng=2 $ rise after the read is not timed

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
* A read select is low while idle, so the sense inputs are precharged with
* the bitlines, and go_hold keeps it low until go. From go on, the selected
* one stays low until the amplifiers have resolved (resolved_b falls), and
* the other rises. The mux therefore closes only once the latch regenerates,
* so the falling tail cannot pull both isolated inputs down first. Left
* floating after a read, the low input pulled the next read's high bitline
* down by about 190 mV when the mux opened.
XMrs0n_n0      rs0n_0     A0_RN      VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMrs0n_n1      rsel0_b    read       rs0n_0     VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMrs0n_p0      rsel0_b    read       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMrs0n_p1      rsel0_b    A0_RN      VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMrs0i_n       rsel0      rsel0_b    VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter
XMrs0i_p       rsel0      rsel0_b    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter
XMrs0o_n0      RSEL0_N    rsel0      rs0o_x     VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, 16 read pass gates and wire, 30 fF
XMrs0o_n1      rs0o_x     resolved_b VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, 16 read pass gates and wire, 30 fF
XMrs0o_n2      RSEL0_N    go_hold    VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ opens the mux while idle, 16 read pass gates and wire
XMrs0o_p0      RSEL0_N    rsel0      rs0o_y     VDD sg13_lv_pmos w=2.00u l=0.13u   $ 16 read pass gates and wire, 30 fF
XMrs0o_p1      RSEL0_N    resolved_b rs0o_y     VDD sg13_lv_pmos w=3.00u l=0.13u   $ closing edge once the latch has resolved
XMrs0o_p2      rs0o_y     go_hold    VDD        VDD sg13_lv_pmos w=8.00u l=0.13u   $ series with the closing edge, 1.6 times its width
XMrs1n_n0      rs1n_0     A0_R       VSS        VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMrs1n_n1      rsel1_b    read       rs1n_0     VSS sg13_lv_nmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMrs1n_p0      rsel1_b    read       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMrs1n_p1      rsel1_b    A0_R       VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ stack of 2, sized to a unit inverter
XMrs1i_n       rsel1      rsel1_b    VSS        VSS sg13_lv_nmos w=0.50u l=0.13u   $ unit logic inverter
XMrs1i_p       rsel1      rsel1_b    VDD        VDD sg13_lv_pmos w=1.00u l=0.13u   $ unit logic inverter
XMrs1o_n0      RSEL1_N    rsel1      rs1o_x     VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, 16 read pass gates and wire, 30 fF
XMrs1o_n1      rs1o_x     resolved_b VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ stack of 2, 16 read pass gates and wire, 30 fF
XMrs1o_n2      RSEL1_N    go_hold    VSS        VSS sg13_lv_nmos w=2.00u l=0.13u   $ opens the mux while idle, 16 read pass gates and wire
XMrs1o_p0      RSEL1_N    rsel1      rs1o_y     VDD sg13_lv_pmos w=2.00u l=0.13u   $ 16 read pass gates and wire, 30 fF
XMrs1o_p1      RSEL1_N    resolved_b rs1o_y     VDD sg13_lv_pmos w=3.00u l=0.13u   $ closing edge once the latch has resolved
XMrs1o_p2      rs1o_y     go_hold    VDD        VDD sg13_lv_pmos w=8.00u l=0.13u   $ series with the closing edge, 1.6 times its width

.ends control
