trim DAC range and step over all 32 codes at the measured weight
* ============================================================================
* trimdac.sp  trim DAC shift at the converter input, weight measured
* ============================================================================
*
* The core sits in its sampling configuration, where the auto-zero switch
* closes the op-amp in unity gain with its real loads, and the shift of each
* code is swept in DC. A short transient of S F A B A at trim codes -8, 0 and
* +8 measures the weight of that shift at the converter input, which the
* sweep is scaled by.

.include $ROOT/benches/tb_core.spi
.options klu method=gear
.param sel_delay=0.5n

* ---------------------------------------------------------------- input at Vcm
Vin   ins 0 0.8
Rin   ins vin 100
Cin   vin 0 10p

* ---------------------------------------------------------------- trim pins
* Vcode holds u = c + 16, which runs over codes c = -16 to 15. The pins carry
* c in two's complement, whose sign bit t4 is the complement of bit 4 of u.
Vcode code 0 16
Bt0   ts0 0 v={vdd}*(floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01))
Bt1   ts1 0 v={vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
Bt2   ts2 0 v={vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
Bt3   ts3 0 v={vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
Bt4   ts4 0 v={vdd}*(1 - floor(v(code)/16 + 0.01) + 2*floor(v(code)/32 + 0.01))
Rt0   ts0 tp0 1k
Rt1   ts1 tp1 1k
Rt2   ts2 tp2 1k
Rt3   ts3 tp3 1k
Rt4   ts4 tp4 1k

* ---------------------------------------------------------------- clock
* The operating point is the sampling phase with the clock low. Each rising
* edge starts the next phase: F at 0.3 us, then A, B and A of 1 us.
Vclk  clks 0 pwl(0 0 0.3u 0 0.301u {vdd} 0.55u {vdd} 0.551u 0
+ 0.8u 0 0.801u {vdd} 1.3u {vdd} 1.301u 0 1.8u 0 1.801u {vdd} 2.3u {vdd} 2.301u 0
+ 2.8u 0 2.801u {vdd} 3.3u {vdd} 3.301u 0)
Rclk  clks clk 50

* ---------------------------------------------------------------- phase selects
* Each select follows its rising edge by sel_delay, as the sequencer's do.
Vsels sss 0 pwl(0 {vdd} {0.3u+sel_delay} {vdd} {0.301u+sel_delay} 0)
Vself ssf 0 pwl(0 0 {0.3u+sel_delay} 0 {0.301u+sel_delay} {vdd} {0.8u+sel_delay} {vdd} {0.801u+sel_delay} 0)
Vsela ssa 0 pwl(0 0 {0.8u+sel_delay} 0 {0.801u+sel_delay} {vdd} {1.8u+sel_delay} {vdd} {1.801u+sel_delay} 0
+ {2.8u+sel_delay} 0 {2.801u+sel_delay} {vdd})
Vselb ssb 0 pwl(0 0 {1.8u+sel_delay} 0 {1.801u+sel_delay} {vdd} {2.8u+sel_delay} {vdd} {2.801u+sel_delay} 0)
Rsels sss sel_s 100
Rself ssf sel_f 100
Rsela ssa sel_a 100
Rselb ssb sel_b 100
Csels sel_s 0 5f
Cself sel_f 0 5f
Csela sel_a 0 5f
Cselb sel_b 0 5f

* ---------------------------------------------------------------- sub-DAC at Vcm
Vhi   hi  0 0
Vhib  hib 0 {vdd}
Vlo   lo  0 0
Vlob  lob 0 {vdd}

* ---------------------------------------------------------------- comparator load
Vstb   stb 0 0
Xcmphi vdd 0 vout th_hi stb qh qhb comparator
Xcmplo vdd 0 th_lo vout stb ql qlb comparator

.control
set num_threads=1
save v(vout) v(vcm) v(vcmf) v(vtp) v(vtn)

* ---------------------------------------------------------------- weight transients
* Every vector is made before the first analysis, in the constant plot,
* because a vector made after it would be lost with that analysis's plot.
* Each level is read against vcm 2 ns before the edge that ends its phase,
* on the 2 ns grid of the linearized waveform: the auto-zero level in S, the
* residue of the offset-free A transfer (r2) and that of the carried A
* transfer after C2's carried B transfer (r4).
let frame_code = vector(3)
let zero_level = vector(3)
let flip_residue = vector(3)
let carried_residue = vector(3)
let frame_code[0] = 8
let frame_code[1] = 16
let frame_code[2] = 24
let frame = 0
let value = 0
while frame < 3
  let value = frame_code[frame]
  alter vcode dc = $&value
  tran 2n 3.8u 0 20n
  linearize v(vout) v(vcm)
  let residue = v(vout) - v(vcm)
  let value = residue[149]
  set zero = "$&value"
  let value = residue[899]
  set flip = "$&value"
  let value = residue[1899]
  set carried = "$&value"
  destroy all
  setplot const
  let zero_level[frame] = $zero
  let flip_residue[frame] = $flip
  let carried_residue[frame] = $carried
  let frame = frame + 1
end

* ---------------------------------------------------------------- weight
* With equal digits a conversion's last residue takes every carried A
* transfer's offset like r4's and every carried B transfer's like r3's, so
* its input-referred shift is (21 r4 - 20 r2)/128 of the residue shifts
* after the offset-free A (r2) and the first carried A (r4). The weight is
* the fitted slope of that shift over the auto-zero level of the three codes.
let input_shift = (21*carried_residue - 20*flip_residue)/128
let zero_spread = zero_level - mean(zero_level)
let input_spread = input_shift - mean(input_shift)
let weight = mean(zero_spread*input_spread)/mean(zero_spread*zero_spread)
echo weight = $&weight

* ---------------------------------------------------------------- code sweep
dc vcode 0 31 1
let shift = v(vout) - v(vcmf)
let level = v(vtp) - v(vtn)
let lsb_per_volt = weight/3.90625e-3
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
