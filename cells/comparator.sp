* ==========================================================================
* comparator.sp  StrongARM comparator with NOR SR latch
* ==========================================================================

.subckt comparator vdd vss inp inn clk q qb

* ---------------------------------------------------------------- strobe gating
* With the tail and the reset PMOS on one gate, both conduct while the strobe
* falls through mid-rail, and a latched decision flipped at vout = 1.26 V.
* The tail gate tg = clk AND delayed clk turns off two gate delays after the
* strobe falls, the reset gate rg = clk OR delayed clk releases four delays
* later, so the reset never meets a conducting tail. Long L sets the delay.
XMd1p   d1    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd1n   d1    clk   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMd2p   d2    d1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMd2n   d2    d1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMd3p   d3    d2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMd3n   d3    d2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMd4p   d4    d3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMd4n   d4    d3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMd5p   d5    d4    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMd5n   d5    d4    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

* tail gate: NOR of clk inverted and delayed clk inverted
XMtg1p  tgs   d1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMtg2p  tg    d5    tgs   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMtg1n  tg    d1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMtg2n  tg    d5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* reset gate: NOR of clk and delayed clk, inverted
XMrn1p  rns   clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMrn2p  rn    d4    rns   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMrn1n  rn    clk   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMrn2n  rn    d4    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMrgp   rg    rn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrgn   rg    rn    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------- tail
* Long tail limits the peak current and the kickback, still 2.7 ns at 1 mV at ss_cold
XMtail  tail  tg    tsrc  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMcut   tsrc  open  vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ wide, so the tail keeps its headroom

* ---------------------------------------------------------------- tail cut-off
* open = NOR of sa and sb. The tail opens once either side has decided, so
* the settled latch only holds charge until the reset. While it conducted,
* one long simulator step near the strobe's fall could settle it in the
* opposite state.
XMop1   ops   sa    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMop2   open  sb    ops   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMon1   open  sa    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMon2   open  sb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------- input pair
* LVT keeps headroom at the 0.675 V common mode at ss_cold, L = 0.3 halves the offset of minimum length
XMina   da    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMinb   db    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- regenerative latch
* Small cross-coupled pair: little load on da and db, which keeps the kickback down
XMna    oa    ob    da    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMnb    ob    oa    db    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMpa    oa    ob    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMpb    ob    oa    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- reset
* Internal nodes are precharged too, so no charge is left from the last decision
XMroa   oa    rg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMrob   ob    rg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMrda   da    rg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMrdb   db    rg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------- output inverters
* The inverters give oa and ob equal loads whatever the latch holds. Fed straight
* into the SR gates, the state-dependent gate load gave over 10 mV of hysteresis.
XMia_p  sa    oa    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMia_n  sa    oa    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMib_p  sb    ob    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMib_n  sb    ob    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------- decision keep
* The first side to decide discharges its keep node and holds the other one
* high. Only the reset recharges them, so the SR latch takes one decision in
* each strobe. A simulator step retried after a rejected one restarts Newton
* from node voltages in reset, where the settled StrongARM can solve to its
* other state. The keep nodes have one solution there, so q cannot follow.
XMkpa   keep_a rg     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMkna1  keep_a sa     kas   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMkna2  kas    keep_b vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMkpb   keep_b rg     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMknb1  keep_b sb     kbs   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMknb2  kbs    keep_a vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

XMwia_p win_a  keep_a vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMwia_n win_a  keep_a vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMwib_p win_b  keep_b vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMwib_n win_b  keep_b vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------- SR latch
* win_a rises when inp wins and sets q. Both are low during reset, so the latch holds.
* Series PMOS at twice the width of the single pull-down
XMqp1   qps   win_b vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMqp2   q     qb    qps   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMqn1   q     win_b vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMqn2   q     qb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

XMbp1   qbps  win_a vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMbp2   qb    q     qbps  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMbn1   qb    win_a vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMbn2   qb    q     vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------- idle clear
* With no decision for several microseconds the latch clears to q = 0, so the
* operating point has one solution. A NOR latch left alone solves to
* q = qb = vdd/2 there. Every decision empties the capacitor through sa or sb,
* so in operation idle stays low and the clear never meets a decision.
XMwp1   wp    vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20   ad=0.16  as=0.16  pd=1.68  ps=1.68  $ longest L bin, 4 us to clear at ff_hot; w=0.42 fails the kit model check at ss
XMwp2   idle  vss   wp    vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=20   ad=0.16  as=0.16  pd=1.68  ps=1.68
XMwna   idle  sa    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMwnb   idle  sb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XCw     idle  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ about 2 pF
XMclr   q     idle  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ outruns the q pull-up stack

* ---------------------------------------------------------------- wiring
Cwoa    oa    vss   2f    $ latch node routing
Cwob    ob    vss   2f    $ latch node routing
Cwq     q     vss   5f    $ output routing to the sub-DAC
Cwqb    qb    vss   5f    $ output routing to the sub-DAC

.ends comparator
