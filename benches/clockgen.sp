ALFRIC clockgen: gap, strobe placement, early enable and break-before-make
* ==========================================================================
* clockgen.sp  Clock generator timing over one conversion
* ==========================================================================

* ---------------------------------------------------------------- supplies
* The clock generator has its own source so that its current can be read
Vdd     vdd     0   {vdd}
Vddcg   vdd_cg  0   {vdd}
Vss     vss     0   0

* ---------------------------------------------------------------- clock
* 1 MHz with 1 ns edges, first rising edge (cycle 0) at 100 ns
Vclk    clk_src 0   PULSE(0 {vdd} 99.5n 1n 1n 499n 1u)
Xckbuf  clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- phase selects
* S F A B A B A B A R, then S again, each arriving 0.5 ns after its clock edge
* as from a kit flip-flop
.param vs = {vdd}
Vsel_s  s_src 0 PWL(0 0  100n 0  101n {vs}  1100n {vs}  1101n 0  10100n 0  10101n {vs})
Vsel_f  f_src 0 PWL(0 0  1100n 0  1101n {vs}  2100n {vs}  2101n 0)
Vsel_a  a_src 0 PWL(0 0  2100n 0  2101n {vs}  3100n {vs}  3101n 0
+                      4100n 0  4101n {vs}  5100n {vs}  5101n 0
+                      6100n 0  6101n {vs}  7100n {vs}  7101n 0
+                      8100n 0  8101n {vs}  9100n {vs}  9101n 0)
Vsel_b  b_src 0 PWL(0 0  3100n 0  3101n {vs}  4100n {vs}  4101n 0
+                      5100n 0  5101n {vs}  6100n {vs}  6101n 0
+                      7100n 0  7101n {vs}  8100n {vs}  8101n 0)
Xsbuf   s_src vss vss vdd vdd sel_s sky130_fd_sc_hd__buf_2
Xfbuf   f_src vss vss vdd vdd sel_f sky130_fd_sc_hd__buf_2
Xabuf   a_src vss vss vdd vdd sel_a sky130_fd_sc_hd__buf_2
Xbbuf   b_src vss vss vdd vdd sel_b sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- device under test
Xdut    vdd_cg vss clk sel_s sel_f sel_a sel_b az az_b smp smp_b fbk fbk_b
+       c1o c1o_b c1v c1v_b c1x c1x_b c2o c2o_b c2v c2v_b c2x c2x_b
+       pa pa_b pb pb_b strobe clockgen

* ---------------------------------------------------------------- loads
* 40 fF for each switch gate, the two comparators on strobe
Caz     az     vss 40f
Caz_b   az_b   vss 40f
Csmp    smp    vss 40f
Csmp_b  smp_b  vss 40f
Cfbk    fbk    vss 40f
Cfbk_b  fbk_b  vss 40f
Cc1o    c1o    vss 40f
Cc1o_b  c1o_b  vss 40f
Cc1v    c1v    vss 40f
Cc1v_b  c1v_b  vss 40f
Cc1x    c1x    vss 40f
Cc1x_b  c1x_b  vss 40f
Cc2o    c2o    vss 40f
Cc2o_b  c2o_b  vss 40f
Cc2v    c2v    vss 40f
Cc2v_b  c2v_b  vss 40f
Cc2x    c2x    vss 40f
Cc2x_b  c2x_b  vss 40f
Cpa     pa     vss 40f
Cpa_b   pa_b   vss 40f
Cpb     pb     vss 40f
Cpb_b   pb_b   vss 40f

Vthi    thi    0   0.925
Vtlo    tlo    0   0.675
Vvout   vout   0   0.8
Xcmphi  vdd vss vout thi strobe hi hib comparator
Xcmplo  vdd vss tlo vout strobe lo lob comparator

.save v(clk) v(sel_s) v(sel_f) v(sel_a) v(sel_b) v(strobe) v(xdut.en) v(xdut.en_e)
+ v(xdut.phase_s) v(xdut.phase_f) v(xdut.phase_a) v(xdut.phase_b)
+     v(az) v(az_b) v(smp) v(smp_b) v(fbk) v(fbk_b) v(c1o) v(c1o_b) v(c1v) v(c1v_b)
+     v(c1x) v(c1x_b) v(c2o) v(c2o_b) v(c2v) v(c2v_b) v(c2x) v(c2x_b)
+     v(pa) v(pa_b) v(pb) v(pb_b) i(Vddcg)
.tran 0.2n 10.4u

.control
set num_threads=1
run
let vh  = 0.5 * maximum(v(clk))
let v10 = 0.1 * maximum(v(clk))
let v90 = 0.9 * maximum(v(clk))

* gap after the S to F edge at 1.1 us
meas tran en_fall   when v(xdut.en)=$&vh   fall=1 td=1.09u
meas tran en_rise   when v(xdut.en)=$&vh   rise=1 td=1.09u
meas tran ene_fall  when v(xdut.en_e)=$&vh fall=1 td=1.09u
meas tran ene_rise  when v(xdut.en_e)=$&vh rise=1 td=1.09u
meas tran stb_rise  when v(strobe)=$&vh    rise=1 td=1.09u
meas tran stb_fall  when v(strobe)=$&vh    fall=1 td=1.09u
meas tran clk_edge  when v(clk)=$&vh       rise=1 td=1.09u

* break-before-make
* A switch conducts while its NMOS gate is above mid-supply or its PMOS gate
* below it. At each phase change every switch that opens is paired with every
* switch that closes.
let vtop = maximum(v(clk))
let on_az  = 0.5 * (v(az)  + vtop - v(az_b)  + abs(v(az)  - vtop + v(az_b)))
let on_smp = 0.5 * (v(smp) + vtop - v(smp_b) + abs(v(smp) - vtop + v(smp_b)))
let on_fbk = 0.5 * (v(fbk) + vtop - v(fbk_b) + abs(v(fbk) - vtop + v(fbk_b)))
let on_c1o = 0.5 * (v(c1o) + vtop - v(c1o_b) + abs(v(c1o) - vtop + v(c1o_b)))
let on_c1v = 0.5 * (v(c1v) + vtop - v(c1v_b) + abs(v(c1v) - vtop + v(c1v_b)))
let on_c1x = 0.5 * (v(c1x) + vtop - v(c1x_b) + abs(v(c1x) - vtop + v(c1x_b)))
let on_c2o = 0.5 * (v(c2o) + vtop - v(c2o_b) + abs(v(c2o) - vtop + v(c2o_b)))
let on_c2v = 0.5 * (v(c2v) + vtop - v(c2v_b) + abs(v(c2v) - vtop + v(c2v_b)))
let on_c2x = 0.5 * (v(c2x) + vtop - v(c2x_b) + abs(v(c2x) - vtop + v(c2x_b)))
let on_pa  = 0.5 * (v(pa)  + vtop - v(pa_b)  + abs(v(pa)  - vtop + v(pa_b)))
let on_pb  = 0.5 * (v(pb)  + vtop - v(pb_b)  + abs(v(pb)  - vtop + v(pb_b)))
let bbm_min = 1

* S to F
let start = 1.09u
foreach old az smp
  meas tran open_at when on_$old=$&vh fall=1 td=$&start
  foreach new fbk c1o
    meas tran close_at when on_$new=$&vh rise=1 td=$&start
    let bbm_min = min(bbm_min, close_at - open_at)
  end
end

* F to A
let start = 2.09u
foreach old c1o
  meas tran open_at when on_$old=$&vh fall=1 td=$&start
  foreach new pa
    meas tran close_at when on_$new=$&vh rise=1 td=$&start
    let bbm_min = min(bbm_min, close_at - open_at)
  end
end

* A to B
let start = 3.09u
foreach old pa c1x c2o c2v
  meas tran open_at when on_$old=$&vh fall=1 td=$&start
  foreach new c1o c1v pb c2x
    meas tran close_at when on_$new=$&vh rise=1 td=$&start
    let bbm_min = min(bbm_min, close_at - open_at)
  end
end

* B to A
let start = 4.09u
foreach old c1o c1v pb c2x
  meas tran open_at when on_$old=$&vh fall=1 td=$&start
  foreach new pa c1x c2o c2v
    meas tran close_at when on_$new=$&vh rise=1 td=$&start
    let bbm_min = min(bbm_min, close_at - open_at)
  end
end

* R to S
let start = 10.09u
foreach old fbk
  meas tran open_at when on_$old=$&vh fall=1 td=$&start
  foreach new az smp
    meas tran close_at when on_$new=$&vh rise=1 td=$&start
    let bbm_min = min(bbm_min, close_at - open_at)
  end
end

* C1's summing-node switch stays open through the A to B gap, while
* phase_a falls and phase_b rises
meas tran c1x_gap max on_c1x from=3.103u to=3.13u

* top plate before bottom plate, az before smp, as S ends
meas tran az_open   when v(az)=$&vh  fall=1 td=1.09u
meas tran smp_open  when v(smp)=$&vh fall=1 td=1.09u

* slowest 10-90 edge of every driver output
let edge_max = 0
foreach sig az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b c2o c2o_b c2v c2v_b c2x c2x_b pa pa_b pb pb_b
  meas tran tr_$sig trig v($sig) val=$&v10 rise=1 td=50n targ v($sig) val=$&v90 rise=1 td=50n
  meas tran tf_$sig trig v($sig) val=$&v90 fall=1 td=50n targ v($sig) val=$&v10 fall=1 td=50n
  let edge_max = max(edge_max, max(tr_$sig, tf_$sig))
end

* retimed phases against their selects, 100 ns after every rising edge:
* each must reach its rail in the gap, not only when the clock falls
let retime_error = 0
let cycle = 0
while cycle < 11
  let when = 200n + cycle * 1u
  foreach phase s f a b
    meas tran level_$phase find v(xdut.phase_$phase) at=$&when
    meas tran select_$phase find v(sel_$phase) at=$&when
    let retime_error = max(retime_error, abs(level_$phase - select_$phase))
  end
  let cycle = cycle + 1
end

meas tran supply_avg avg i(Vddcg) from=100n to=10.1u

let gap_ns            = 1e9 * (en_rise - en_fall)
let en_e_lead_ns      = 1e9 * (en_fall - ene_fall)
let en_e_rise_lead_ns = 1e9 * (en_rise - ene_rise)
let en_e_delay_ns     = 1e9 * (ene_fall - clk_edge)
let strobe_start_ns   = 1e9 * (stb_rise - en_fall)
let strobe_end_ns     = 1e9 * (ene_rise - stb_fall)
let strobe_width_ns   = 1e9 * (stb_fall - stb_rise)
let az_lead_ns        = 1e9 * (smp_open - az_open)
let bbm_min_ns        = 1e9 * bbm_min
let edge_max_ns       = 1e9 * edge_max
let supply_ua         = -1e6 * supply_avg
let retime_error_v    = retime_error
let c1x_gap_v         = c1x_gap

echo "gap_ns = $&gap_ns"
echo "strobe_start_ns = $&strobe_start_ns"
echo "strobe_end_ns = $&strobe_end_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "en_e_lead_ns = $&en_e_lead_ns"
echo "en_e_rise_lead_ns = $&en_e_rise_lead_ns"
echo "en_e_delay_ns = $&en_e_delay_ns"
echo "az_lead_ns = $&az_lead_ns"
echo "bbm_min_ns = $&bbm_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "supply_ua = $&supply_ua"
echo "retime_error_v = $&retime_error_v"
echo "c1x_gap_v = $&c1x_gap_v"
.endc
.end
