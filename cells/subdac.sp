* ==========================================================================
* subdac.sp  Reference selection onto the C1 and C2 bottom plates
* ==========================================================================

.subckt subdac vdd vss vrefh vcm vrefl hi hib lo lob pa pab pb pbb c1b c2b

* ---------------------------------------------------------------- level decode
* vrefh for hi alone, vrefl for lo alone, vcm for neither or both
XMdhpa   sel_h_n  hi       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdhpb   sel_h_n  lob      vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdhna   sel_h_n  hi       dh_s     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdhnb   dh_s     lob      vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMihp    sel_h    sel_h_n  vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMihn    sel_h    sel_h_n  vss      vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMdlpa   sel_l_n  lo       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdlpb   sel_l_n  hib      vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdlna   sel_l_n  lo       dl_s     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdlnb   dl_s     hib      vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMilp    sel_l    sel_l_n  vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMiln    sel_l    sel_l_n  vss      vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMdmpa   sel_m_n  sel_h_n  vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdmpb   sel_m_n  sel_l_n  vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdmna   sel_m_n  sel_h_n  dm_s     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdmnb   dm_s     sel_l_n  vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMimp    sel_m    sel_m_n  vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMimn    sel_m    sel_m_n  vss      vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ---------------------------------------------------------------- switch gates
* Each switch has its own gate pair, NOR for the NMOS and NAND for the PMOS,
* so both gates move together and only one switch sits in the path.
XMgh1pa  gh1_s    pab      vdd      vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgh1pb  gh1      sel_h_n  gh1_s    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgh1na  gh1      pab      vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgh1nb  gh1      sel_h_n  vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMfh1pa  gh1_n    pa       vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfh1pb  gh1_n    sel_h    vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfh1na  gh1_n    pa       fh1_s    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfh1nb  fh1_s    sel_h    vss      vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMgm1pa  gm1_s    pab      vdd      vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgm1pb  gm1      sel_m_n  gm1_s    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgm1na  gm1      pab      vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgm1nb  gm1      sel_m_n  vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMfm1pa  gm1_n    pa       vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfm1pb  gm1_n    sel_m    vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfm1na  gm1_n    pa       fm1_s    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfm1nb  fm1_s    sel_m    vss      vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMgl1pa  gl1_s    pab      vdd      vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgl1pb  gl1      sel_l_n  gl1_s    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgl1na  gl1      pab      vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgl1nb  gl1      sel_l_n  vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMfl1pa  gl1_n    pa       vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfl1pb  gl1_n    sel_l    vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfl1na  gl1_n    pa       fl1_s    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfl1nb  fl1_s    sel_l    vss      vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMgh2pa  gh2_s    pbb      vdd      vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgh2pb  gh2      sel_h_n  gh2_s    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgh2na  gh2      pbb      vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgh2nb  gh2      sel_h_n  vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMfh2pa  gh2_n    pb       vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfh2pb  gh2_n    sel_h    vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfh2na  gh2_n    pb       fh2_s    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfh2nb  fh2_s    sel_h    vss      vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMgm2pa  gm2_s    pbb      vdd      vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgm2pb  gm2      sel_m_n  gm2_s    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgm2na  gm2      pbb      vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgm2nb  gm2      sel_m_n  vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMfm2pa  gm2_n    pb       vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfm2pb  gm2_n    sel_m    vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfm2na  gm2_n    pb       fm2_s    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfm2nb  fm2_s    sel_m    vss      vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMgl2pa  gl2_s    pbb      vdd      vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgl2pb  gl2      sel_l_n  gl2_s    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMgl2na  gl2      pbb      vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgl2nb  gl2      sel_l_n  vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMfl2pa  gl2_n    pb       vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfl2pb  gl2_n    sel_l    vdd      vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfl2na  gl2_n    pb       fl2_s    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMfl2nb  fl2_s    sel_l    vss      vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ---------------------------------------------------------------- reference switches
* LVT NMOS because at ss_cold a standard NMOS is nearly off at 0.8 V.
* The level changes in the gap while pa and pb are open.
XMsh1n   vrefh    gh1      c1b      vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64   as=4.64   pd=32.6  ps=32.6  $ 450 Ohm at ss_cold, the PMOS carries 1.3 V
XMsh1p   vrefh    gh1_n    c1b      vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.15 ad=5.8    as=5.8    pd=40.6  ps=40.6
XMsm1n   vcm      gm1      c1b      vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64   as=4.64   pd=32.6  ps=32.6  $ 700 Ohm at ss_cold, both halves weak at 0.8 V
XMsm1p   vcm      gm1_n    c1b      vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.15 ad=5.8    as=5.8    pd=40.6  ps=40.6
XMsl1n   vrefl    gl1      c1b      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32   as=2.32   pd=16.6  ps=16.6  $ 110 Ohm at ss_cold, the NMOS carries 0.3 V
XMsl1p   vrefl    gl1_n    c1b      vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.6  ps=16.6

XMsh2n   vrefh    gh2      c2b      vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64   as=4.64   pd=32.6  ps=32.6
XMsh2p   vrefh    gh2_n    c2b      vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.15 ad=5.8    as=5.8    pd=40.6  ps=40.6
XMsm2n   vcm      gm2      c2b      vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64   as=4.64   pd=32.6  ps=32.6
XMsm2p   vcm      gm2_n    c2b      vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.15 ad=5.8    as=5.8    pd=40.6  ps=40.6
XMsl2n   vrefl    gl2      c2b      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32   as=2.32   pd=16.6  ps=16.6
XMsl2p   vrefl    gl2_n    c2b      vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.6  ps=16.6

* ---------------------------------------------------------------- wiring
Cwc1b   c1b   vss  10f  $ route from the switches to the array
Cwc2b   c2b   vss  10f  $ route from the switches to the array

.ends subdac
