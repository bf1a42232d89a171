ALFRIC sequencer in d_cosim: digit patterns, reset and code read-back

* =============================================================================
* logic_cosim.sp  Sequencer digit patterns and reset in d_cosim
* =============================================================================

.model alfric_seq_cosim d_cosim simulation="$ROOT/build/cosim/alfric_cosim.so" delay=0.5n

* -----------------------------------------------------------------------------
* Supply and clock
* -----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* Rising edges at every whole microsecond from 1 us
Vclk clk_source 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
Rclk clk_source clk 50

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------

* Released at 2.3 us, so the first S phase ends at 5 us. The second pulse cuts
* the third conversion in cycle 5 and its release puts cycle 0 at 32 us.
Vrst rst_n_source 0 PWL(0 0 2.3u 0 2.302u {vdd} 29.3u {vdd} 29.302u 0
+ 30.6u 0 30.602u {vdd})
Rrst rst_n_source rst_n 1k

* -----------------------------------------------------------------------------
* Comparator decisions
* -----------------------------------------------------------------------------

* Each digit is applied 20 ns after the rising edge that ends its phase, and
* hi is held otherwise, so a digit taken in cycle 0 or 1 spoils the code.
* Conversion  cycle 0   D0 .. D7                   code
*  1           4 us     +1 -1  0 +1  0 -1 +1 +1    167
*  2          14 us     +1 +1 +1 +1 +1 +1 +1 +1    255
*  3          24 us     -1 ... cut by reset        none
*  4          32 us     -1 +1 +1  0 -1  0  0 -1    107
*  5          42 us     -1 -1 -1 -1 -1 -1 -1 -1      0
*  6          52 us      0  0  0  0  0  0  0 +1    128
Vhi hi_source 0 PWL(
+ 0.000u {vdd}  7.020u {vdd}  7.022u 0  9.020u 0  9.022u {vdd}
+ 10.020u {vdd}  10.022u 0  12.020u 0  12.022u {vdd}  26.020u {vdd}
+ 26.022u 0  29.300u 0  29.302u {vdd}  34.020u {vdd}  34.022u 0
+ 35.020u 0  35.022u {vdd}  37.020u {vdd}  37.022u 0  42.020u 0
+ 42.022u {vdd}  44.020u {vdd}  44.022u 0  52.020u 0  52.022u {vdd}
+ 54.020u {vdd}  54.022u 0  61.020u 0  61.022u {vdd})
Vlo lo_source 0 PWL(
+ 0.000u 0  7.020u 0  7.022u {vdd}  8.020u {vdd}  8.022u 0
+ 11.020u 0  11.022u {vdd}  12.020u {vdd}  12.022u 0  26.020u 0
+ 26.022u {vdd}  29.300u {vdd}  29.302u 0  34.020u 0  34.022u {vdd}
+ 35.020u {vdd}  35.022u 0  38.020u 0  38.022u {vdd}  39.020u {vdd}
+ 39.022u 0  41.020u 0  41.022u {vdd}  42.020u {vdd}  42.022u 0
+ 44.020u 0  44.022u {vdd}  52.020u {vdd}  52.022u 0)
Rhi hi_source hi 1k
Rlo lo_source lo 1k

* -----------------------------------------------------------------------------
* Logic and loads
* -----------------------------------------------------------------------------

Xlogic vdd 0 clk rst_n hi lo sel_s sel_f sel_a sel_b
+ code7 code6 code5 code4 code3 code2 code1 code0 valid alfric_logic

* Selects drive one NOR input of the non-overlap generator each
Cload_sel_s sel_s 0 5f
Cload_sel_f sel_f 0 5f
Cload_sel_a sel_a 0 5f
Cload_sel_b sel_b 0 5f

* Code and valid leave the macro to the microcontroller bus
Cload_valid valid 0 20f
Cload_code7 code7 0 20f
Cload_code6 code6 0 20f
Cload_code5 code5 0 20f
Cload_code4 code4 0 20f
Cload_code3 code3 0 20f
Cload_code2 code2 0 20f
Cload_code1 code1 0 20f
Cload_code0 code0 0 20f

* -----------------------------------------------------------------------------
* Run and read-back
* -----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0)
tran 10n 63u
linearize
let step = 10n
let threshold = v(vdd)[0] / 2

* Every valid strobe is counted, to catch one from the cut conversion
let high = v(valid) gt threshold
let points = length(high)
let strobes = high[0]
let index = 1
while index lt points
  if high[index] gt high[index - 1]
    let strobes = strobes + 1
  end
  let index = index + 1
end

* Each strobe rises about 8 ns after the falling edge in cycle 9 and falls
* one period later. Its level is checked 100 ns either side of both edges,
* and the code at both ends of the strobe.
compose start values 4u 14u 32u 42u 52u
compose expected values 167 255 107 0 128
let mismatches = abs(strobes - 5)
let conversion = 0
while conversion lt 5
  let origin = start[conversion]
  let before = floor((origin + 9.4u) / step + 0.5)
  let first = floor((origin + 9.6u) / step + 0.5)
  let last = floor((origin + 10.4u) / step + 0.5)
  let after = floor((origin + 10.6u) / step + 0.5)
  if high[before] or not high[first] or not high[last] or high[after]
    let mismatches = mismatches + 1
  end
  let code = 0
  let code_held = 0
  let weight = 128
  foreach bit code7 code6 code5 code4 code3 code2 code1 code0
    let code = code + weight * (v($bit)[first] gt threshold)
    let code_held = code_held + weight * (v($bit)[last] gt threshold)
    let weight = weight / 2
  end
  if code ne expected[conversion] or code_held ne code
    let mismatches = mismatches + 1
  end
  let number = conversion + 1
  echo code_$&number = $&code
  let conversion = conversion + 1
end
echo strobes = $&strobes
echo mismatches = $&mismatches
.endc

.end
