* ==========================================================================
* clockgen.sp  Non-overlap generator, select retiming and switch drivers
* ==========================================================================

.subckt clockgen vdd vss clk sel_s sel_f sel_a sel_b az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b c2o c2o_b c2v c2v_b c2x c2x_b pa pa_b pb pb_b strobe

* ---------------------------------------------------------------- clock input
XMckp      clk_n       clk         vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMckn      clk_n       clk         vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- gap ramp
* One RC ramp times the gap from the rising edge. The falling edge discharges
* it at once, so the generator has no slow node after that edge.
XMrcp      ramp_top    clk_n       vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRramp     ramp_top    ramp        vss  sky130_fd_pr__res_high_po w=0.35 l=80  $ about 80 kOhm
XCramp     ramp        vss  sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ about 250 fF, 20 ns with Rramp
XMrcn      ramp        clk_n       vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
* The strobe ends where the ramp crosses mid-supply. The gap ends a second,
* shorter ramp later, which also starts on that crossing and resets at once.
XMslp      strobe_ok   ramp        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsln      strobe_ok   ramp        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMgrp      tail_top    strobe_ok   vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRtail     tail_top    tail        vss  sky130_fd_pr__res_high_po w=0.35 l=40  $ about 40 kOhm
XCtail     tail        vss  sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ about 130 fF, 5 ns with Rtail
XMgrn      tail        strobe_ok   vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMghp      gap_on      tail        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMghn      gap_on      tail        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------- enables
* en_e falls one gate after the rising edge; en follows it through the RC
* lead on both edges, so top-plate switches open first and close first.
XMeepa     en_e        clk         vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMeepb     en_e        gap_on      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMeena     en_e        clk         mee_s       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMeenb     mee_s       gap_on      vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMeeip     en_e_n      en_e        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMeein     en_e_n      en_e        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRlead     en_e_n      lead        vss  sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kOhm, 1 ns with 70 fF
XClead     lead        vss  sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ about 70 fF
XMenp      en          lead        vdd         vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMenn      en          lead        vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ---------------------------------------------------------------- strobe
* Starts one more RC lead after en has opened the bottom-plate switches
XRsdel     lead        strobe_lead vss  sky130_fd_pr__res_high_po w=0.35 l=30  $ about 30 kOhm
XCsdel     strobe_lead vss  sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ about 70 fF
XMsnpa     strobe_n    strobe_lead vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsnpb     strobe_n    strobe_ok   vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsnna     strobe_n    strobe_lead msn_s       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsnnb     msn_s       strobe_ok   vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsbp      strobe      strobe_n    vdd         vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMsbn      strobe      strobe_n    vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ---------------------------------------------------------------- select retiming
* Each select passes a clocked inverter that is open while the clock is low,
* and in the gap from the end of the strobe until en rises. It holds from the
* rising edge on, so a select that changes after the edge reaches the decode
* only after every enable has fallen and the comparators have decided, and no
* switch moves during the strobe. The clock-low opening defines the state at
* the operating point. The small input inverter keeps a select that arrives
* with the edge behind the clock. The gap opening takes tail_top, the full-swing
* end of the strobe, on its n side: the tail ramp itself closes the gap as it
* reaches mid-supply, where an n device on it barely conducts at ss_cold.

XMisp      sel_s_n     sel_s       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMisn      sel_s_n     sel_s       vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMlspa     mls_p       sel_s_n     vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlspb     phase_s     clk         mls_p       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlspc     phase_s     strobe_ok   mls_q       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlspd     mls_q       en          mls_p       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlsna     phase_s     clk_n       mls_n       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlsnb     phase_s     tail_top    mls_m       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlsne     mls_m       en_e_n      mls_n       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlsnc     mls_n       sel_s_n     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

XMifp      sel_f_n     sel_f       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMifn      sel_f_n     sel_f       vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMlfpa     mlf_p       sel_f_n     vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlfpb     phase_f     clk         mlf_p       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlfpc     phase_f     strobe_ok   mlf_q       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlfpd     mlf_q       en          mlf_p       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlfna     phase_f     clk_n       mlf_n       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlfnb     phase_f     tail_top    mlf_m       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlfne     mlf_m       en_e_n      mlf_n       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlfnc     mlf_n       sel_f_n     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

XMiap      sel_a_n     sel_a       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMian      sel_a_n     sel_a       vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMlapa     mla_p       sel_a_n     vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlapb     phase_a     clk         mla_p       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlapc     phase_a     strobe_ok   mla_q       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlapd     mla_q       en          mla_p       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlana     phase_a     clk_n       mla_n       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlanb     phase_a     tail_top    mla_m       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlane     mla_m       en_e_n      mla_n       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlanc     mla_n       sel_a_n     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

XMibp      sel_b_n     sel_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMibn      sel_b_n     sel_b       vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMlbpa     mlb_p       sel_b_n     vdd         vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlbpb     phase_b     clk         mlb_p       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlbpc     phase_b     strobe_ok   mlb_q       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlbpd     mlb_q       en          mlb_p       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlbna     phase_b     clk_n       mlb_n       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlbnb     phase_b     tail_top    mlb_m       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlbne     mlb_m       en_e_n      mlb_n       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlbnc     mlb_n       sel_b_n     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- switch drivers
* 40 fF a gate. fbk, c1x and c2x wait for their partner switch to open.

* az = s & en_e
XMazpa     az_b        phase_s     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMazpb     az_b        en_e        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMazna     az_b        phase_s     maz_s       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMaznb     maz_s       en_e        vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMazip     az          az_b        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMazin     az          az_b        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* smp = s & en
XMsmppa    smp_b       phase_s     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMsmppb    smp_b       en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMsmpna    smp_b       phase_s     msmp_s      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMsmpnb    msmp_s      en          vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMsmpip    smp         smp_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMsmpin    smp         smp_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* fbk = !s & !smp
XMfbkpa    mfbk_s      phase_s     vdd         vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMfbkpb    fbk         smp         mfbk_s      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMfbkna    fbk         phase_s     vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMfbknb    fbk         smp         vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMfbkip    fbk_b       fbk         vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfbkin    fbk_b       fbk         vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c1o = (f | b) & en
XMc1opa    c1o_b       en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1opb    mc1o_p      phase_f     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1opc    c1o_b       phase_b     mc1o_p      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1ona    mc1o_n      phase_f     vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1onb    mc1o_n      phase_b     vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1onc    c1o_b       en          mc1o_n      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1oip    c1o         c1o_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1oin    c1o         c1o_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c1v = b & en_e
XMc1vpa    c1v_b       phase_b     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1vpb    c1v_b       en_e        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1vna    c1v_b       phase_b     mc1v_s      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1vnb    mc1v_s      en_e        vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1vip    c1v         c1v_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1vin    c1v         c1v_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c1x = !b & !c1v & !((a | sel_b) & !en_e)
* C1's top leaves X with en_e as A ends, before pa lets go of its bottom
* plate, so the sub-DAC switch's charge stays off the summing node. The raw
* sel_b holds it open while phase_a falls before phase_b rises in the gap;
* it can only open the switch earlier, never close it.
XMc1xpa    mc1x_s      phase_b     vdd         vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMc1xpb    mc1x_t      c1v         mc1x_s      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMc1xpc    c1x         phase_a     mc1x_u      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMc1xpe    mc1x_u      sel_b       mc1x_t      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMc1xpd    c1x         en_e_n      mc1x_t      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMc1xna    c1x         phase_b     vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc1xnb    c1x         c1v         vss         vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc1xnc    c1x         phase_a     mc1x_n      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1xne    c1x         sel_b       mc1x_n      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1xnd    mc1x_n      en_e_n      vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMc1xip    c1x_b       c1x         vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc1xin    c1x_b       c1x         vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c2o = (f | a) & en
XMc2opa    c2o_b       en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2opb    mc2o_p      phase_f     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2opc    c2o_b       phase_a     mc2o_p      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2ona    mc2o_n      phase_f     vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2onb    mc2o_n      phase_a     vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2onc    c2o_b       en          mc2o_n      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2oip    c2o         c2o_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2oin    c2o         c2o_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c2v = (f | a) & en_e
XMc2vpa    c2v_b       en_e        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vpb    mc2v_p      phase_f     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vpc    c2v_b       phase_a     mc2v_p      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vna    mc2v_n      phase_f     vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vnb    mc2v_n      phase_a     vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vnc    c2v_b       en_e        mc2v_n      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vip    c2v         c2v_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2vin    c2v         c2v_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* c2x = b & en_e & !c2v
XMc2xpa    c2x_b       phase_b     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2xpb    c2x_b       en_e        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2xpc    c2x_b       c2v_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2xna    c2x_b       phase_b     mc2x_s      vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc2xnb    mc2x_s      en_e        mc2x_t      vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc2xnc    mc2x_t      c2v_b       vss         vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMc2xip    c2x         c2x_b       vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMc2xin    c2x         c2x_b       vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* pa = a & en
XMpapa     pa_b        phase_a     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpapb     pa_b        en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpana     pa_b        phase_a     mpa_s       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpanb     mpa_s       en          vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpaip     pa          pa_b        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpain     pa          pa_b        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* pb = b & en
XMpbpa     pb_b        phase_b     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpbpb     pb_b        en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpbna     pb_b        phase_b     mpb_s       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpbnb     mpb_s       en          vss         vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpbip     pb          pb_b        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpbin     pb          pb_b        vss         vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- wiring
Cwen      en        vss  10f  $ enable route along the drivers
Cwen_e    en_e      vss  8f   $ early enable route
Cwstrobe  strobe    vss  10f  $ strobe route to both comparators

.ends clockgen
