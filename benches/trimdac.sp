trim DAC range and step over all 32 codes
* ============================================================================
* trimdac.sp  trim DAC shift at the converter input, DC sweep
* ============================================================================
*
* The core sits in its sampling configuration, where the auto-zero switch
* closes the op-amp in unity gain with its real loads. The input-referred
* shift of each code is scaled by 63/128, the weight of the op-amp offset in
* the six transfers after the offset-free flip.

.include $ROOT/cells/mdac_core.sp

* ---------------------------------------------------------------- supply and references
Vsup  sup   0     {vdd}
Rsup  sup   vdd   1
Vrh   rh    0     1.3
Rrh   rh    vrefh 100
Crh   vrefh 0     100p
Vcmr  cm    0     0.8
Rcmr  cm    vcm   100
Ccmr  vcm   0     100p
Vrl   rl    0     0.3
Rrl   rl    vrefl 100
Crl   vrefl 0     100p
Vin   ins   0     0.8
Rin   ins   vin   100
Cin   vin   0     10p

* ---------------------------------------------------------------- trim pins
Vt0   ts0   0     0
Rt0   ts0   t0    1k
Vt1   ts1   0     0
Rt1   ts1   t1    1k
Vt2   ts2   0     0
Rt2   ts2   t2    1k
Vt3   ts3   0     0
Rt3   ts3   t3    1k
Vt4   ts4   0     0
Rt4   ts4   t4    1k

* ---------------------------------------------------------------- blocks
Xbias  vdd 0 ib_amp ib_trim bias
Xlad   vdd 0 vrefh vrefl vcm t0 t1 t2 t3 t4 th_hi th_lo vtp vtn vcmf ladder
Xcore  vdd 0 vin vcm vcmf out out c1b c2b vtp vtn ib_amp ib_trim
+ az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b
+ c2o c2o_b c2v c2v_b c2x c2x_b mdac_core
Xsdac  vdd 0 vrefh vcm vrefl lvl0 lvl1 lvl0 lvl1 pa pa_b pb pb_b c1b c2b subdac
Xcmphi vdd 0 out th_hi stb qh qhb comparator
Xcmplo vdd 0 th_lo out stb ql qlb comparator
Cwout  out 0 60f
Vstb   stb  0 0
Vlvl0  lvl0 0 0
Vlvl1  lvl1 0 {vdd}

* ---------------------------------------------------------------- sampling phase
Vaz   az    0 {vdd}
Vazb  az_b  0 0
Vsmp  smp   0 {vdd}
Vsmpb smp_b 0 0
Vfbk  fbk   0 0
Vfbkb fbk_b 0 {vdd}
Vc1o  c1o   0 0
Vc1ob c1o_b 0 {vdd}
Vc1v  c1v   0 0
Vc1vb c1v_b 0 {vdd}
Vc1x  c1x   0 {vdd}
Vc1xb c1x_b 0 0
Vc2o  c2o   0 0
Vc2ob c2o_b 0 {vdd}
Vc2v  c2v   0 0
Vc2vb c2v_b 0 {vdd}
Vc2x  c2x   0 0
Vc2xb c2x_b 0 {vdd}
Vpa   pa    0 0
Vpab  pa_b  0 {vdd}
Vpb   pb    0 0
Vpbb  pb_b  0 {vdd}

.control
set num_threads=1
save v(out) v(vcmf) v(vtp) v(vtn) v(sup)

* ---------------------------------------------------------------- code sweep
* Every vector is made before the first op, in the constant plot, because a
* vector made after it would be lost when the next op opens a new plot.
* Index u = c + 16 runs over codes -16 to 15. The pins carry c in two's
* complement, whose sign bit t4 is the complement of bit 4 of u.
let high = 0
let shift = vector(32)
let level = vector(32)
let index = 0
let rest = 0
let bit = 0
let half = 0
let value = 0
op
let high = v(sup)
while index < 32
  let rest = index
  let bit = 0
  while bit < 5
    let half = floor(rest/2)
    let value = high*(rest - 2*half)
    if bit = 4
      let value = high - value
    end
    set pin = "$&bit"
    alter vt$pin dc = $&value
    let rest = half
    let bit = bit + 1
  end
  op
  let shift[index] = v(out) - v(vcmf)
  let level[index] = v(vtp) - v(vtn)
  let index = index + 1
end

* ---------------------------------------------------------------- figures
let lsb_per_volt = 63/128/3.90625e-3
let middle = (shift[15] + shift[16])/2
let worst_step = 0
let worst_tracking = 0
let index = 0
while index < 32
  let code = index - 16
  let lsb = (shift[index] - middle)*lsb_per_volt
  if code < 0
    let magnitude = -code
    set name = m$&magnitude
  else
    set name = p$&code
  end
  echo shift_lsb_$name = $&lsb
  if index > 0
    let step = abs(shift[index] - shift[index - 1])
    let level_step = abs(level[index] - level[index - 1])
    let tracking = abs(step/level_step - 1)
    if step > worst_step
      let worst_step = step
    end
    if tracking > worst_tracking
      let worst_tracking = tracking
    end
  end
  let index = index + 1
end
let low_end = abs(shift[0] - middle)
let high_end = abs(shift[31] - middle)
let range_lsb = low_end*lsb_per_volt
if high_end < low_end
  let range_lsb = high_end*lsb_per_volt
end
let step_lsb = worst_step*lsb_per_volt
let level_step_mv = 1e3*(level[31] - level[0])/31
let tracking_pct = 100*worst_tracking
echo range_lsb = $&range_lsb
echo step_lsb = $&step_lsb
echo level_step_mv = $&level_step_mv
echo tracking_pct = $&tracking_pct
.endc
.end
