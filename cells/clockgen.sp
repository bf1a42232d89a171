* ==========================================================================
* clockgen.sp  Non-overlap generator and MDAC switch drivers
* ==========================================================================

.subckt clockgen vdd vss clk sel_s sel_f sel_a sel_b az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b c2o c2o_b c2v c2v_b c2x c2x_b pa pa_b pb pb_b strobe

* ---------------------------------------------------------------- clock input
XMck1p     clk_n       clk         vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMck1n     clk_n       clk         vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ---------------------------------------------------------------- gap delay line
* Two RC stages on poly and MIM set the gap, because their spread over
* corners is far below that of an inverter chain. Small inverters keep
* the crowbar current low on the slow RC edges.
XMgd1p     gd1_drv     clk_n       vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgd1n     gd1_drv     clk_n       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XRgd1      gd1_drv     gd1         vss  sky130_fd_pr__res_high_po w=0.35 l=43  $ about 43 kOhm
XCgd1      gd1         vss  sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ about 250 fF, 7 ns with Rgd1
XMgd2p     gd2_drv     gd1         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMgd2n     gd2_drv     gd1         vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRgd2      gd2_drv     gd2         vss  sky130_fd_pr__res_high_po w=0.35 l=43
XCgd2      gd2         vss  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMgd3p     clk_late    gd2         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMgd3n     clk_late    gd2         vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------- gap request
* High from the rising clock edge until the delayed clock arrives
XMgrpa     mgr_s       clk_n       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMgrpb     gap_req     clk_late    mgr_s       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMgrna     gap_req     clk_n       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMgrnb     gap_req     clk_late    vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMgrip     gap_req_n   gap_req     vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgrin     gap_req_n   gap_req     vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ---------------------------------------------------------------- non-overlap latch
XMlepa     mle_s       gap_req     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMlepb     en_raw      strobe_fb   mle_s       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMlena     en_raw      gap_req     vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMlenb     en_raw      strobe_fb   vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMlspa     mls_s       gap_req_n   vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMlspb     strobe_raw  en_fb       mls_s       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMlsna     strobe_raw  gap_req_n   vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMlsnb     strobe_raw  en_fb       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ---------------------------------------------------------------- early enable lead
* en trails en_e by this delay on both edges, so the top-plate switches
* open first and close no later than the bottom-plate switches
XMDen1p    den_drv     en_raw      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMDen1n    den_drv     en_raw      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XRDen      den_drv     den_rc      vss  sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kOhm, 1 ns with 70 fF
XCDen      den_rc      vss  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMDen2p    en_mid      den_rc      vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDen2n    en_mid      den_rc      vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------- strobe leading non-overlap
XMDsl1p    dsl_drv     en_mid      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMDsl1n    dsl_drv     en_mid      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XRDsl      dsl_drv     dsl_rc      vss  sky130_fd_pr__res_high_po w=0.35 l=40  $ about 40 kOhm, 2 ns with 100 fF
XCDsl      dsl_rc      vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMDsl2p    en_fb       dsl_rc      vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDsl2n    en_fb       dsl_rc      vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------- strobe trailing non-overlap
XMDst1p    dst_drv     strobe_raw  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMDst1n    dst_drv     strobe_raw  vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XRDst      dst_drv     dst_rc      vss  sky130_fd_pr__res_high_po w=0.35 l=40
XCDst      dst_rc      vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMDst2p    strobe_fb   dst_rc      vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDst2n    strobe_fb   dst_rc      vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------- enable buffers
XMee1p     en_e_n      en_raw      vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMee1n     en_e_n      en_raw      vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMee2p     en_e        en_e_n      vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMee2n     en_e        en_e_n      vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMen1p     en_n        en_mid      vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMen1n     en_n        en_mid      vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMen2p     en          en_n        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMen2n     en          en_n        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- strobe driver
* Drives the clock inputs of both comparators
XMsb1p     strobe_n    strobe_raw  vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMsb1n     strobe_n    strobe_raw  vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsb2p     strobe      strobe_n    vdd         vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMsb2n     strobe      strobe_n    vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ---------------------------------------------------------------- select decode
XMfbpa     mfb_s       sel_f       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfbpb     sel_fb_n    sel_b       mfb_s       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfbna     sel_fb_n    sel_f       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMfbnb     sel_fb_n    sel_b       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMfapa     mfa_s       sel_f       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfapb     sel_fa_n    sel_a       mfa_s       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfana     sel_fa_n    sel_f       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMfanb     sel_fa_n    sel_a       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMsbnp     sel_b_n     sel_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsbnn     sel_b_n     sel_b       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ---------------------------------------------------------------- switch drivers
* Output inverters at 1/2 um give 0.65 ns edges into 40 fF at ss_cold.
* fbk, c1x and c2x are gated by the buffered output of their partner switch,
* so each one closes only after the partner has opened.

* az = sel_s & en_e
XMazpa     az_n        sel_s       vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMazpb     az_n        en_e        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMazna     az_n        sel_s       maz_s       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMaznb     maz_s       en_e        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMazd1p    az          az_n        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMazd1n    az          az_n        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMazd2p    az_b        az          vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMazd2n    az_b        az          vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* smp = sel_s & en
XMsmppa    smp_n       sel_s       vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsmppb    smp_n       en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsmpna    smp_n       sel_s       msmp_s      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsmpnb    msmp_s      en          vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsmpd1p   smp         smp_n       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMsmpd1n   smp         smp_n       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsmpd2p   smp_b       smp         vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMsmpd2n   smp_b       smp         vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* fbk = !sel_s & !smp
XMfbkpa    mfbk_s      sel_s       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfbkpb    fbk_raw     smp         mfbk_s      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfbkna    fbk_raw     sel_s       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMfbknb    fbk_raw     smp         vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMfbkd1p   fbk_b       fbk_raw     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfbkd1n   fbk_b       fbk_raw     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMfbkd2p   fbk         fbk_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfbkd2n   fbk         fbk_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c1o = (sel_f | sel_b) & en
XMc1opa    mc1o_s      sel_fb_n    vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1opb    c1o_raw     en_n        mc1o_s      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1ona    c1o_raw     sel_fb_n    vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc1onb    c1o_raw     en_n        vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc1od1p   c1o_b       c1o_raw     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1od1n   c1o_b       c1o_raw     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1od2p   c1o         c1o_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1od2n   c1o         c1o_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c1v = sel_b & en_e
XMc1vpa    c1v_n       sel_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1vpb    c1v_n       en_e        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1vna    c1v_n       sel_b       mc1v_s      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1vnb    mc1v_s      en_e        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1vd1p   c1v         c1v_n       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1vd1n   c1v         c1v_n       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1vd2p   c1v_b       c1v         vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1vd2n   c1v_b       c1v         vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c1x = !sel_b & !c1v & !(sel_a & !en_e)
* C1's top leaves X at the early enable as A ends, before pa lets go of its
* bottom plate, so the sub-DAC switch's charge stays off the summing node.
* Three PMOS in series at 3 um keep the rising edge near the two-input one.
XMc1xpa    mc1x_s      sel_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc1xpb    mc1x_t      c1v         mc1x_s      vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc1xpc    c1x_raw     sel_a       mc1x_t      vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc1xpd    c1x_raw     en_e_n      mc1x_t      vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc1xna    c1x_raw     sel_b       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc1xnb    c1x_raw     c1v         vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc1xnc    c1x_raw     sel_a       mc1x_n      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc1xnd    mc1x_n      en_e_n      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc1xd1p   c1x_b       c1x_raw     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1xd1n   c1x_b       c1x_raw     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1xd2p   c1x         c1x_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1xd2n   c1x         c1x_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c2o = (sel_f | sel_a) & en
XMc2opa    mc2o_s      sel_fa_n    vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2opb    c2o_raw     en_n        mc2o_s      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2ona    c2o_raw     sel_fa_n    vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc2onb    c2o_raw     en_n        vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc2od1p   c2o_b       c2o_raw     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2od1n   c2o_b       c2o_raw     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc2od2p   c2o         c2o_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2od2n   c2o         c2o_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c2v = (sel_f | sel_a) & en_e
XMc2vpa    mc2v_s      sel_fa_n    vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vpb    c2v_raw     en_e_n      mc2v_s      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vna    c2v_raw     sel_fa_n    vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc2vnb    c2v_raw     en_e_n      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc2vd1p   c2v_b       c2v_raw     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vd1n   c2v_b       c2v_raw     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc2vd2p   c2v         c2v_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vd2n   c2v         c2v_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c2x = sel_b & en_e & !c2v
* C2's top is on X only inside B, from the early enable on, so it leaves X
* before pb lets go of its bottom plate.
XMc2xpa    mc2x_s      sel_b_n     vdd         vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc2xpb    mc2x_t      c2v         mc2x_s      vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc2xpc    c2x_raw     en_e_n      mc2x_t      vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc2xna    c2x_raw     sel_b_n     vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc2xnb    c2x_raw     c2v         vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc2xnc    c2x_raw     en_e_n      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc2xd1p   c2x_b       c2x_raw     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2xd1n   c2x_b       c2x_raw     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc2xd2p   c2x         c2x_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2xd2n   c2x         c2x_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* pa = sel_a & en
XMpapa     pa_n        sel_a       vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpapb     pa_n        en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpana     pa_n        sel_a       mpa_s       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpanb     mpa_s       en          vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpad1p    pa          pa_n        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpad1n    pa          pa_n        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpad2p    pa_b        pa          vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpad2n    pa_b        pa          vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* pb = sel_b & en
XMpbpa     pb_n        sel_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpbpb     pb_n        en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpbna     pb_n        sel_b       mpb_s       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpbnb     mpb_s       en          vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpbd1p    pb          pb_n        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpbd1n    pb          pb_n        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpbd2p    pb_b        pb          vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpbd2n    pb_b        pb          vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- wiring
Cwen      en        vss  10f  $ enable route along the drivers
Cwen_e    en_e      vss  8f   $ early enable route
Cwstrobe  strobe    vss  10f  $ strobe route to both comparators

.ends clockgen
