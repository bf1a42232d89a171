* ---------------------------------------------------------------------------
* opamp.sp  Folded-cascode residue amplifier, Miller compensated
* ---------------------------------------------------------------------------

.subckt opamp vdd vss inp inn out foldp foldn ibias

* ---------------------------------------------------------------- bias input
* 10 uA reference diode, four 2.5 uA units shared with the tail
XMB1  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference, 10 uA (density of the 40 uA sources)
XMBP  vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB  vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS cascode gate, long diode sets the folding source Vsd near 0.3 V
XMBC  vbpc  ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC  vbpc  vbpc  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode gate, bottom mirror Vds near 0.2 V
XMPN  vbnc  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC  vbnc  vbnc  vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- input pair
* tail 30 uA, twelve units of the reference; Vdsat under 0.1 V at ss_cold
XMT1  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT9  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT10 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT11 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT12 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LVT pair, four 2 um units a side (gm/Id near 15, 2 mV sigma offset)
XMIP1 foldp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP2 foldp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP3 foldp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP4 foldp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN1 foldn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN2 foldn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN3 foldn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN4 foldn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- folding branches
* 40 uA a side: pair 15, trim DAC 15, cascode 10
XMFP  foldp vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.6 as=18.6 pd=128.6 ps=128.6
XMFN  foldn vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.6 as=18.6 pd=128.6 ps=128.6

XMCP  out1  vbpc  foldp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCN  mirr  vbpc  foldn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascoded NMOS mirror, diode side on foldn
XMNCP out1  vbnc  srcp  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCN mirr  vbnc  srcn  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNMP srcp  mirr  vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNMN srcn  mirr  vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- output stage
* 40 uA; gm near 0.5 mS puts the second pole above 30 MHz into 2 pF
XMO   out   out1  vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMOL  out   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.6 as=18.6 pd=128.6 ps=128.6

* ---------------------------------------------------------------- compensation
* Cc 2.5 pF in two MIM plates, bottom plates on the low-impedance output
XCC1  comp  out   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2  comp  out   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* nulling resistor near 1/gm2 (1 + CL/Cc)
XRZ   out1  comp  vss sky130_fd_pr__res_high_po w=1 l=8

* ---------------------------------------------------------------- wiring
* estimated routing to the input gates and the output
Cwinp inp   vss 5f
Cwinn inn   vss 5f
Cwout out   vss 10f

.ends opamp
