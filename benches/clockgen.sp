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
* S F A B A B A B A R, then S again, each arriving 5 ns after its clock edge
.param vs = {vdd}
Vsel_s  s_src 0 PWL(0 0  104.5n 0  105.5n {vs}  1104.5n {vs}  1105.5n 0  10104.5n 0  10105.5n {vs})
Vsel_f  f_src 0 PWL(0 0  1104.5n 0  1105.5n {vs}  2104.5n {vs}  2105.5n 0)
Vsel_a  a_src 0 PWL(0 0  2104.5n 0  2105.5n {vs}  3104.5n {vs}  3105.5n 0
+                      4104.5n 0  4105.5n {vs}  5104.5n {vs}  5105.5n 0
+                      6104.5n 0  6105.5n {vs}  7104.5n {vs}  7105.5n 0
+                      8104.5n 0  8105.5n {vs}  9104.5n {vs}  9105.5n 0)
Vsel_b  b_src 0 PWL(0 0  3104.5n 0  3105.5n {vs}  4104.5n {vs}  4105.5n 0
+                      5104.5n 0  5105.5n {vs}  6104.5n {vs}  6105.5n 0
+                      7104.5n 0  7105.5n {vs}  8104.5n {vs}  8105.5n 0)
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

.save v(clk) v(sel_s) v(sel_b) v(strobe) v(xdut.en) v(xdut.en_e)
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

* fbk and smp, entering and leaving S
meas tran fbk_off1  when v(fbk)=$&vh fall=1 td=90n
meas tran smp_on1   when v(smp)=$&vh rise=1 td=90n
meas tran smp_off1  when v(smp)=$&vh fall=1 td=1.09u
meas tran fbk_on1   when v(fbk)=$&vh rise=1 td=1.09u

* c1x and c1v, entering and leaving B
meas tran c1x_off1  when v(c1x)=$&vh fall=1 td=3.09u
meas tran c1v_on1   when v(c1v)=$&vh rise=1 td=3.09u
meas tran c1v_off1  when v(c1v)=$&vh fall=1 td=4.09u
meas tran c1x_on1   when v(c1x)=$&vh rise=1 td=4.09u

* c2x and c2v, A to B and B to A
meas tran c2v_off1  when v(c2v)=$&vh fall=1 td=3.09u
meas tran c2x_on1   when v(c2x)=$&vh rise=1 td=3.09u
meas tran c2x_off1  when v(c2x)=$&vh fall=1 td=4.09u
meas tran c2v_on1   when v(c2v)=$&vh rise=1 td=4.09u

* slowest 10-90 edge of every driver output
let edge_max = 0
foreach sig az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b c2o c2o_b c2v c2v_b c2x c2x_b pa pa_b pb pb_b
  meas tran tr_$sig trig v($sig) val=$&v10 rise=1 td=50n targ v($sig) val=$&v90 rise=1 td=50n
  meas tran tf_$sig trig v($sig) val=$&v90 fall=1 td=50n targ v($sig) val=$&v10 fall=1 td=50n
  let edge_max = max(edge_max, max(tr_$sig, tf_$sig))
end

meas tran supply_avg avg i(Vddcg) from=100n to=10.1u

let gap_ns           = 1e9 * (en_rise - en_fall)
let en_e_lead_ns     = 1e9 * (en_fall - ene_fall)
let en_e_rise_lead_ns = 1e9 * (en_rise - ene_rise)
let en_e_delay_ns    = 1e9 * (ene_fall - clk_edge)
let strobe_start_ns  = 1e9 * (stb_rise - en_fall)
let strobe_end_ns    = 1e9 * (en_rise - stb_fall)
let strobe_width_ns  = 1e9 * (stb_fall - stb_rise)
let bbm_fbk_smp_ns   = 1e9 * min(smp_on1 - fbk_off1, fbk_on1 - smp_off1)
let bbm_c1x_c1v_ns   = 1e9 * min(c1v_on1 - c1x_off1, c1x_on1 - c1v_off1)
let bbm_c2x_c2v_ns   = 1e9 * min(c2x_on1 - c2v_off1, c2v_on1 - c2x_off1)
let edge_max_ns      = 1e9 * edge_max
let supply_ua        = -1e6 * supply_avg

echo "gap_ns = $&gap_ns"
echo "strobe_start_ns = $&strobe_start_ns"
echo "strobe_end_ns = $&strobe_end_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "en_e_lead_ns = $&en_e_lead_ns"
echo "en_e_rise_lead_ns = $&en_e_rise_lead_ns"
echo "en_e_delay_ns = $&en_e_delay_ns"
echo "bbm_fbk_smp_ns = $&bbm_fbk_smp_ns"
echo "bbm_c1x_c1v_ns = $&bbm_c1x_c1v_ns"
echo "bbm_c2x_c2v_ns = $&bbm_c2x_c2v_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
