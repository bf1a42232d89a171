* ==========================================================================
* opamp.sp  Folded-cascode residue amplifier, Miller compensated
* ==========================================================================

.subckt opamp vdd vss inp inn out foldp foldn ibias ibref

* ------------------------------------------------------------------ tail diode
XMD1     ibias    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ one diode for both pair tails, 2.5 uA a unit
XMD2     ibias    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMD3     ibias    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMD4     ibias    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* ------------------------------------------------------------------ input pair tail
XMTP1    tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 30 uA a half, Vdsat 55 mV at ss_cold
XMTP2    tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP3    tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP4    tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP5    tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP6    tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP7    tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP8    tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP9    tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP10   tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP11   tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP12   tailp    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN1    tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN2    tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN3    tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN4    tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN5    tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN6    tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN7    tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN8    tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN9    tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN10   tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN11   tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN12   tailn    ibias    vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* ------------------------------------------------------------------ input pair
* Each side has its own tail half, and the resistor between the sources
* carries the imbalance, so it costs no headroom at the centre code.
XMIP1    foldp    inp      tailp    vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ LVT, W/L 32 a side, near weak inversion
XMIP2    foldp    inp      tailp    vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMIP3    foldp    inp      tailp    vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMIP4    foldp    inp      tailp    vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMIN1    foldn    inn      tailn    vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMIN2    foldn    inn      tailn    vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMIN3    foldn    inn      tailn    vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMIN4    foldn    inn      tailn    vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XRD      tailp    tailn    vss  sky130_fd_pr__res_high_po w=1.41 l=20 $ keeps 0.89 of Gm at 97 mV at ss_cold

* ------------------------------------------------------------------ cascode and folding references
XMR      ibref    ibref    vss      vss  sky130_fd_pr__nfet_01v8      w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58  $ 10 uA from ib_trim
XMBP     vbp      ibref    vss      vss  sky130_fd_pr__nfet_01v8      w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58
XMPB     vbp      vbp      vdd      vdd  sky130_fd_pr__pfet_01v8      w=16    l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ density of XMFP
XMBC     vbpc     ibref    vss      vss  sky130_fd_pr__nfet_01v8      w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58
XMPC     vbpc     vbpc     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ folding source Vsd 0.27 V at ss_cold
XMPN     vbnc     vbp      vdd      vdd  sky130_fd_pr__pfet_01v8      w=16    l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
XMNC     vbnc     vbnc     vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=1    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ narrow diode: bottom mirror Vds near 0.2 V at ss_cold

* ------------------------------------------------------------------ folding branches
XMFP     foldp    vbp      vdd      vdd  sky130_fd_pr__pfet_01v8      w=256   l=2    ad=74.24  as=74.24  pd=512.6  ps=512.6  $ 2.5 times the tail, 1.4 times tail plus trim high side
XMFN     foldn    vbp      vdd      vdd  sky130_fd_pr__pfet_01v8      w=256   l=2    ad=74.24  as=74.24  pd=512.6  ps=512.6
XMCP     out1     vbpc     foldp    vdd  sky130_fd_pr__pfet_01v8_lvt  w=64    l=1    ad=18.56  as=18.56  pd=128.6  ps=128.6  $ LVT, so vbpc stays well above ground at ss_cold
XMCN     mirr     vbpc     foldn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=64    l=1    ad=18.56  as=18.56  pd=128.6  ps=128.6

* ------------------------------------------------------------------ bottom mirror
XMNCP    out1     vbnc     srcp     vss  sky130_fd_pr__nfet_01v8      w=96    l=1    ad=27.84  as=27.84  pd=192.6  ps=192.6  $ Vdsat 0.14 V at ff_hot, so out1 at Vgs of XMO holds the cascode
XMNCN    mirr     vbnc     srcn     vss  sky130_fd_pr__nfet_01v8      w=96    l=1    ad=27.84  as=27.84  pd=192.6  ps=192.6
XMNMP    srcp     mirr     vss      vss  sky130_fd_pr__nfet_01v8      w=64    l=2    ad=18.56  as=18.56  pd=128.6  ps=128.6  $ l=2 for the output resistance, 90 dB at ss_hot
XMNMN    srcn     mirr     vss      vss  sky130_fd_pr__nfet_01v8      w=64    l=2    ad=18.56  as=18.56  pd=128.6  ps=128.6

* ------------------------------------------------------------------ output stage
XMO      out      out1     vss      vss  sky130_fd_pr__nfet_01v8      w=48    l=1    ad=13.92  as=13.92  pd=96.58  ps=96.58  $ gm near 0.8 mS at 57 uA, Vgs sets out1
XMOL     out      vbo      vdd      vdd  sky130_fd_pr__pfet_01v8      w=192   l=2    ad=55.68  as=55.68  pd=384.6  ps=384.6  $ six times XMPO, Vdsat 0.16 V for 1.3 V out at 1.62 V

* ------------------------------------------------------------------ output load reference
XMBO     vbo      ibref    vss      vss  sky130_fd_pr__nfet_01v8      w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58  $ 10 uA
XMPO     vbo      vbo      vdd      vdd  sky130_fd_pr__pfet_01v8      w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58  $ density of XMOL

* ------------------------------------------------------------------ compensation
XCC1     comp     out      sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cc 2.5 pF, bottom plates on the low-impedance output
XCC2     comp     out      sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRZ      out1     comp     vss  sky130_fd_pr__res_high_po w=1 l=8 $ nulling resistor near 1/gm2 (1 + CL/Cc)

* ------------------------------------------------------------------ wiring
Cwinp    inp      vss      5f
Cwinn    inn      vss      5f
Cwout    out      vss      10f

.ends opamp
