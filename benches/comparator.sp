ALFRIC comparator: decision time, offset and kickback
* ==========================================================================
* comparator.sp  Comparator decision time, offset and kickback
* ==========================================================================

* ---------------------------------------------------------------- supply
Vdd     vdd   0     {vdd}
Vss     vss   0     0

* ---------------------------------------------------------------- strobe
* 20 ns strobe every 100 ns through a kit buffer, as from the clock generator
Vstb    stb_src 0   PULSE(0 {vdd} 50n 1n 1n 20n 100n)
Xbuf    stb_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Cwclk   clk   vss   10f   $ strobe route to the comparators

* ---------------------------------------------------------------- differential input
* inp - inn in volts, changed in mid-reset. Strobes 0 to 5 carry fixed steps,
* then a ramp of 40 mV over 80 strobes finds the offset
Vdiff   diff  0     PWL(0 -10m  108n -10m  112n 1m  208n 1m  212n -1m  308n -1m  312n 10m
+                     408n 10m  412n -10m  560n -10m  600n -20m  8.6u 20m  8.7u 20m)

* ---------------------------------------------------------------- upper comparator at 0.925 V
* Both inputs see the same 1 kOhm and 1 pF, so the figures are the comparator's own.
* Unequal source networks turn the kickback into offset (1.3 mV with 1 kOhm against a 12 kOhm tap).
Ethi    thi_src  0  vol='0.925'
Ehi     vhi_src  0  vol='0.925 + v(diff)'
Rhi_p   vhi_src  inp_hi  1k
Chi_p   inp_hi   vss     1p
Rhi_n   thi_src  inn_hi  1k
Chi_n   inn_hi   vss     1p
Xhi     vdd vss inp_hi inn_hi clk q_hi qb_hi comparator
Xhi_buf q_hi vss vss vdd vdd q_hi_out sky130_fd_sc_hd__buf_2
Chi_q   q_hi   vss  5f   $ sub-DAC gate
Chi_qb  qb_hi  vss  5f   $ sub-DAC gate

* ---------------------------------------------------------------- lower comparator at 0.675 V
Etlo    tlo_src  0  vol='0.675'
Elo     vlo_src  0  vol='0.675 - v(diff)'
Rlo_p   tlo_src  inp_lo  1k
Clo_p   inp_lo   vss     1p
Rlo_n   vlo_src  inn_lo  1k
Clo_n   inn_lo   vss     1p
Xlo     vdd vss inp_lo inn_lo clk q_lo qb_lo comparator
Xlo_buf q_lo vss vss vdd vdd q_lo_out sky130_fd_sc_hd__buf_2
Clo_q   q_lo   vss  5f   $ sub-DAC gate
Clo_qb  qb_lo  vss  5f   $ sub-DAC gate

* ---------------------------------------------------------------- kickback on 20 kOhm
Ekb     vkb_src  0  vol='0.8 + v(diff)'
Vkbn    nkb_src  0  0.8
Rkb_p   vkb_src  inp_kb  20k
Rkb_n   nkb_src  inn_kb  20k
Xkb     vdd vss inp_kb inn_kb clk q_kb qb_kb comparator
Ckb_q   q_kb   vss  5f
Ckb_qb  qb_kb  vss  5f

.save v(clk) v(q_hi) v(q_lo) v(qb_hi) v(qb_lo) v(q_kb) v(qb_kb) v(diff) v(inp_kb) v(vkb_src) v(inn_kb) i(Vdd)
.tran 0.1n 8.7u

.control
set num_threads=1

* latch state at the operating point, highest q and lowest qb of the three
op
let q_op  = v(q_hi)
let qb_op = v(qb_hi)
if v(q_lo) > q_op
  let q_op = v(q_lo)
end
if v(q_kb) > q_op
  let q_op = v(q_kb)
end
if v(qb_lo) < qb_op
  let qb_op = v(qb_lo)
end
if v(qb_kb) < qb_op
  let qb_op = v(qb_kb)
end
set q_op  = $&q_op
set qb_op = $&qb_op

run
let vh = 0.5 * maximum(v(clk))

* decision time, strobe to q crossing half supply
meas tran hi_rise_1mv  trig v(clk) val=$&vh td=140n rise=1 targ v(q_hi) val=$&vh td=140n rise=1
meas tran hi_fall_1mv  trig v(clk) val=$&vh td=240n rise=1 targ v(q_hi) val=$&vh td=240n fall=1
meas tran hi_rise_10mv trig v(clk) val=$&vh td=340n rise=1 targ v(q_hi) val=$&vh td=340n rise=1
meas tran hi_fall_10mv trig v(clk) val=$&vh td=440n rise=1 targ v(q_hi) val=$&vh td=440n fall=1
meas tran lo_rise_1mv  trig v(clk) val=$&vh td=140n rise=1 targ v(q_lo) val=$&vh td=140n rise=1
meas tran lo_fall_1mv  trig v(clk) val=$&vh td=240n rise=1 targ v(q_lo) val=$&vh td=240n fall=1
meas tran lo_rise_10mv trig v(clk) val=$&vh td=340n rise=1 targ v(q_lo) val=$&vh td=340n rise=1
meas tran lo_fall_10mv trig v(clk) val=$&vh td=440n rise=1 targ v(q_lo) val=$&vh td=440n fall=1

* offset from the first upward flip during the ramp
meas tran hi_flip when v(q_hi)=$&vh rise=1 td=600n
meas tran lo_flip when v(q_lo)=$&vh rise=1 td=600n

* kickback on the 20 kOhm sources
let kick_p = abs(v(inp_kb) - v(vkb_src))
let kick_n = abs(v(inn_kb) - 0.8)
let kick_d = abs(v(inp_kb) - v(inn_kb) - v(diff))
meas tran kick_p_max max kick_p from=100n to=8.6u
meas tran kick_n_max max kick_n from=100n to=8.6u
meas tran kick_d_max max kick_d from=100n to=8.6u
meas tran supply_avg avg i(Vdd) from=600n to=8.6u

let decide_1mv_ns_hi  = 1e9 * max(hi_rise_1mv, hi_fall_1mv)
let decide_1mv_ns_lo  = 1e9 * max(lo_rise_1mv, lo_fall_1mv)
let decide_10mv_ns_hi = 1e9 * max(hi_rise_10mv, hi_fall_10mv)
let decide_10mv_ns_lo = 1e9 * max(lo_rise_10mv, lo_fall_10mv)
let offset_mv_hi      = 1e3 * (-0.02 + 0.04 * (hi_flip - 600e-9) / 8e-6)
let offset_mv_lo      = 1e3 * (-0.02 + 0.04 * (lo_flip - 600e-9) / 8e-6)
let kickback_20k_mv   = 1e3 * max(kick_p_max, kick_n_max)
let kickback_diff_mv  = 1e3 * kick_d_max
let supply_ua         = -1e6 * supply_avg / 3

echo "decide_1mv_ns_hi = $&decide_1mv_ns_hi"
echo "decide_1mv_ns_lo = $&decide_1mv_ns_lo"
echo "decide_10mv_ns_hi = $&decide_10mv_ns_hi"
echo "decide_10mv_ns_lo = $&decide_10mv_ns_lo"
echo "offset_mv_hi = $&offset_mv_hi"
echo "offset_mv_lo = $&offset_mv_lo"
echo "kickback_20k_mv = $&kickback_20k_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "supply_ua = $&supply_ua"
echo "q_op = $q_op"
echo "qb_op = $qb_op"
.endc
.end
