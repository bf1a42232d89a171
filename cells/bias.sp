* ---------------------------------------------------------------------------
* bias.sp  Constant-gm beta multiplier with start-up
* ---------------------------------------------------------------------------

.subckt bias vdd vss ib_amp ib_trim

* ---------------------------------------------------------------- core
* 10 uA per branch, weak inversion, so I = n UT ln(4) / R
XMN1  ngate ngate vss  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2A pgate ngate src  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2B pgate ngate src  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2C pgate ngate src  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2D pgate ngate src  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS   src   vss   vss  sky130_fd_pr__res_high_po w=1 l=18

* wide PMOS keeps the diode Vsg low, so the K side keeps 0.3 V at ss_cold
XMP1  ngate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMP2  pgate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---------------------------------------------------------------- outputs
* Both loads are the same diode at 10 uA, so the two outputs see the same Vsd.
XMP3  ib_amp  pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMP4  ib_trim pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---------------------------------------------------------------- start-up
* Weak pull-up holds kick high while ngate is low, so XMS3 pulls pgate down
* and the PMOS side starts the loop. Once running, ngate pulls kick to ground.
* Two l=10 devices in series stand for one l=20: the kit's long-channel PMOS
* bin has a negative pclm at ss and -40 C, which stops ngspice.
XMS1A kick  vss   ks   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1B ks    vss   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2  kick  ngate vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3  pgate kick  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- wiring
* estimated routing of the two output lines
Cwamp  ib_amp  vss 20f
Cwtrim ib_trim vss 20f

.ends bias
