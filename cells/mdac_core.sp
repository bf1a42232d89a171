* ============================================================================
* mdac_core.sp  three-capacitor MDAC core with op-amp and trim
* ============================================================================
*
* Every feedback and load connection is on vfb and only the op-amp output stage
* is on out, so a probe between the two opens every loop of the core.
*
.subckt mdac_core vdd vss vin vcm vcmf out vfb c1b c2b vtp vtn ibias ib_trim
+ az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b
+ c2o c2o_b c2v c2v_b c2x c2x_b

* ---------------------------------------------------------------- amplifier
* Both pair tails mirror the op-amp's tail diode on ibias; ib_trim feeds its
* cascode and folding references.
Xamp  vdd vss vcmf x out foldp foldn ibias ib_trim opamp
Xtrim vdd vss vtp vtn foldp foldn ibias trimdac

* ---------------------------------------------------------------- capacitors
* 250 fF units: 2 fF/um2 on (w + 0.15 um) x (l + 0.15 um), top plate (c0) on
* the summing side because it carries the smaller parasitic
Xcf0 x   cfb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf1 x   cfb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf2 x   cfb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcf3 x   cfb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xc10 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xc11 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xc12 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xc13 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xc20 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xc21 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xc22 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xc23 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ---------------------------------------------------------------- summing-node switches
* LVT on both sides: at ss_cold (1.62 V, -40 C) a standard pair is near 100 kOhm
* at 0.8 V. 2/4 um LVT is 6 kOhm there, small because its charge lands on Cf.
*
* Auto-zero is a T-switch, so no device on x sees vfb. Off with its gate at
* 1.62 V, a PMOS from vfb near 1.3 V leaks about 1 nA at ff and 125 C, which
* Cf integrates. The inner pair opens with the early enable, the outer pair
* only when fbk closes, and azm is then held at vcm.
Xazn  x   az    azm vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ inner, 3 kOhm
Xazp  x   az_b  azm vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xaon  azm fbk_b vfb vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ outer, 1.5 kOhm
Xaop  azm fbk   vfb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xazc  azm fbk   vcm vss sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ clamp
Xc1xn c1t c1x  x   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1xp c1t c1x_b x  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc2xn c2t c2x  x   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2xp c2t c2x_b x  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- top-plate return
Xc1vn c1t c1v  vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1vp c1t c1v_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc2vn c2t c2v  vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2vp c2t c2v_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- bottom-plate switches
* 4/8 um LVT pairs: 2.5 kOhm at worst over 0.3 to 1.3 V at ss_cold, so 1 pF
* tracks in a few ns; a standard pair reaches 800 kOhm at 1.05 V there
Xsfn  cfb smp  vin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsfp  cfb smp_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xs1n  c1b smp  vin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1p  c1b smp_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfbn  cfb fbk  vfb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfbp  cfb fbk_b vfb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xc1on c1b c1o  vfb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc1op c1b c1o_b vfb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xc2on c2b c2o  vfb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc2op c2b c2o_b vfb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- estimated wires
Cwx   x   vss 15f
Cwazm azm vss 5f
Cwc1t c1t vss 5f
Cwc2t c2t vss 5f
Cwcf  cfb vss 20f
Cwc1b c1b vss 20f
Cwc2b c2b vss 20f
Cwout out vss 20f
Cwfb  vfb vss 40f
.ends mdac_core
