* ==========================================================================
* trimdac.sp  Auxiliary-pair offset trim into the folding nodes
* ==========================================================================

.subckt trimdac vdd vss vtp vtn foldp foldn tailgate

* ------------------------------------------------------------------ auxiliary pair tail
* Gate from the op-amp's tail diode. These units, the input pair tails and
* the diode are placed as one common-centroid array in the core.
XMTP1    atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ the op-amp tail units on tailgate
XMTP2    atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP3    atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP4    atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP5    atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP6    atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP7    atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP8    atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP9    atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP10   atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP11   atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTP12   atailp   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN1    atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN2    atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN3    atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN4    atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN5    atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN6    atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN7    atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN8    atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN9    atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN10   atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN11   atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTN12   atailn   tailgate vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* ------------------------------------------------------------------ auxiliary pair
* A copy of the input pair, drains on the folding nodes. In closed loop the
* input pair unbalances by vtp - vtn at every code, whatever the
* compression, because both pairs carry the same currents at the same
* drain voltages.
XMAP1    foldp    vtp      atailp   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ the input pair, unit for unit
XMAP2    foldp    vtp      atailp   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMAP3    foldp    vtp      atailp   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMAP4    foldp    vtp      atailp   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMAN1    foldn    vtn      atailn   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMAN2    foldn    vtn      atailn   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMAN3    foldn    vtn      atailn   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMAN4    foldn    vtn      atailn   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XRD      atailp   atailn   vss  sky130_fd_pr__res_high_po w=1.41 l=20 $ equal to the input pair resistor

* ------------------------------------------------------------------ wiring
Cwfoldp  foldp    vss      10f
Cwfoldn  foldn    vss      10f

.ends trimdac
