ALFRIC ladder: thresholds and trim levels at every code
* ==========================================================================
* ladder.sp  Ladder thresholds and trim levels at every code
* ==========================================================================

* ---------------------------------------------------------------- supply
Vdd     vdd   0     {vdd}
Vss     vss   0     0

* ---------------------------------------------------------------- reference network
* 100 Ohm and 100 pF at each pin, as the testbench of the converter drives them
Vrh     rh_src  0   1.3
Vcm     cm_src  0   0.8  ac 0
Vrl     rl_src  0   0.3
Rrh     rh_src  vrefh  100
Rcm     cm_src  vcm    100
Rrl     rl_src  vrefl  100
Crh     vrefh   vss    100p
Ccm     vcm     vss    100p
Crl     vrefl   vss    100p

* ---------------------------------------------------------------- trim pins
Vt0     t0    0     0
Vt1     t1    0     0
Vt2     t2    0     0
Vt3     t3    0     0
Vt4     t4    0     0

* ---------------------------------------------------------------- device under test
Xdut    vdd vss vrefh vrefl vcm t0 t1 t2 t3 t4 th_hi th_lo vtp vtn vcmf ladder

* ---------------------------------------------------------------- impedance probes
* 1 A in ac only, so v(vtp) at 1 kHz reads the source impedance in Ohm,
* the tap's own share of the ladder included
Itp     0     vtp   dc 0  ac 0
Itn     0     vtn   dc 0  ac 0

.control
set num_threads=1
op
let vs = v(vdd)
set vsupply = $&vs

let th_hi_mv  = 1e3 * (v(th_hi) - v(vcm))
let th_lo_mv  = 1e3 * (v(th_lo) - v(vcm))
let vtn_mv    = 1e3 * (v(vtn) - v(vcm))
let vcmf_mv   = 1e3 * (v(vcmf) - v(vcm))
let ladder_ua = -1e6 * i(Vrh)
echo "th_hi_mv = $&th_hi_mv"
echo "th_lo_mv = $&th_lo_mv"
echo "vtn_mv = $&vtn_mv"
echo "vcmf_mv = $&vcmf_mv"
echo "ladder_ua = $&ladder_ua"

* vcm filter time constant from its -3 dB point
alter @Vcm[acmag] = 1
ac dec 50 10k 1g
let gain = mag(v(vcmf) / v(vcm))
meas ac f_corner when gain = 0.70711
let vcmf_tau_ns = 1e9 / (2 * pi * f_corner)
echo "vcmf_tau_ns = $&vcmf_tau_ns"
alter @Vcm[acmag] = 0

* vtn source impedance
alter @Itn[acmag] = 1
ac lin 1 1k 1k
let vtn_kohm = 1e-3 * mag(v(vtn))
echo "vtn_kohm = $&vtn_kohm"
alter @Itn[acmag] = 0
alter @Itp[acmag] = 1

* every code c = -16 to 15, two's complement on t4..t0
set levels = ( )
set kohms = ( )
foreach u 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c    = $u - 16
  let bits = c + 32 * (c lt 0)
  let d0   = $vsupply * (bits % 2)
  let d1   = $vsupply * (floor(bits / 2) % 2)
  let d2   = $vsupply * (floor(bits / 4) % 2)
  let d3   = $vsupply * (floor(bits / 8) % 2)
  let d4   = $vsupply * (floor(bits / 16) % 2)
  alter Vt0 dc = $&d0
  alter Vt1 dc = $&d1
  alter Vt2 dc = $&d2
  alter Vt3 dc = $&d3
  alter Vt4 dc = $&d4
  op
  let level = 1e3 * (v(vtp) - v(vtn))
  set level = $&level
  ac lin 1 1k 1k
  let kohm = 1e-3 * mag(v(vtp))
  if $u lt 16
    let magnitude = 16 - $u
    echo "trim_mv_m$&magnitude = $level"
    echo "vtp_kohm_m$&magnitude = $&kohm"
  else
    let magnitude = $u - 16
    echo "trim_mv_p$&magnitude = $level"
    echo "vtp_kohm_p$&magnitude = $&kohm"
  end
  set levels = ( $levels $level )
  set kohms = ( $kohms $&kohm )
end

* steps against their mean
let levels = vector(32)
let k = 0
foreach x $levels
  let levels[k] = $x
  let k = k + 1
end
let steps        = levels[1,31] - levels[0,30]
let step_mean_mv = mean(steps)
let step_dev_pct = 100 * vecmax(abs(steps / step_mean_mv - 1))
let step_min_mv  = vecmin(steps)
let step_max_mv  = vecmax(steps)
echo "step_mean_mv = $&step_mean_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_dev_pct = $&step_dev_pct"

* every level against (2c + 1) half steps, which catches a wrong tap
let ideal = (2 * (vector(32) - 16) + 1) * step_mean_mv / 2
let level_error_mv = vecmax(abs(levels - ideal))
echo "level_error_mv = $&level_error_mv"

* worst source impedance of vtp over the codes
let tree_kohm = 0
foreach x $kohms
  if $x gt tree_kohm
    let tree_kohm = $x
  end
end
echo "tree_kohm = $&tree_kohm"
.endc
.end
