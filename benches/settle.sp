settle residue step settling in the amplify phases
* ============================================================================
* settle.sp  0.5 V residue steps at the centre and end trim codes
* ============================================================================
*
* Two frames at each of the trim codes 0, +15 and -16, with vin at Vcm so
* that the flip leaves a zero residue.  The sub-DAC decisions are forced:
*   frame P  S F A B   A lo (0 to +0.5 V through C1), B hi (stays at +0.5 V)
*   frame N  S F A     A hi (0 to -0.5 V through C1)
* In B, C1 starts sampling with its bottom plate still at VRL, 1 V below
* vout, which is the largest kick of a sampling capacitor onto the output.
* S and F run at 0.5 us to shorten the run; nothing is measured in them.
* settle_post.py reads the waveform.

.include $ROOT/benches/tb_core.spi
.options klu reltol=1e-4 vntol=1e-7 abstol=1e-13
.param sel_delay=0.5n

* ---------------------------------------------------------------- input at Vcm
Vin   ins 0 0.8
Rin   ins vin 100
Cin   vin 0 10p

* ---------------------------------------------------------------- trim code
* 0 for the first two frames, +15 from 5.5 us, -16 from 10.5 us; each change
* falls early in a sampling phase, which stores the new offset
Vt4   ts4  0 pwl(0 0 10.55u 0 10.56u {vdd})
Rt4   ts4  tp4 1k
Vt30  ts30 0 pwl(0 0 5.55u 0 5.56u {vdd} 10.55u {vdd} 10.56u 0)
Rt3   ts30 tp3 1k
Rt2   ts30 tp2 1k
Rt1   ts30 tp1 1k
Rt0   ts30 tp0 1k

* ---------------------------------------------------------------- clock
*        code 0           code +15         code -16
*  P  S 0.5  F 1.0   A 1.5  B 2.5    5.5 ...  7.5    10.5 ... 12.5
*  N  S 3.5  F 4.0   A 4.5           8.5 ...  9.5    13.5 ... 14.5
Vclk clks 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 1u 0 1.001u {vdd} 1.25u {vdd} 1.251u 0
+ 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0
+ 3.5u 0 3.501u {vdd} 3.75u {vdd} 3.751u 0 4u 0 4.001u {vdd} 4.25u {vdd} 4.251u 0
+ 4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0
+ 5.5u 0 5.501u {vdd} 5.75u {vdd} 5.751u 0 6u 0 6.001u {vdd} 6.25u {vdd} 6.251u 0
+ 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0
+ 8.5u 0 8.501u {vdd} 8.75u {vdd} 8.751u 0 9u 0 9.001u {vdd} 9.25u {vdd} 9.251u 0
+ 9.5u 0 9.501u {vdd} 10u {vdd} 10.001u 0
+ 10.5u 0 10.501u {vdd} 10.75u {vdd} 10.751u 0 11u 0 11.001u {vdd} 11.25u {vdd} 11.251u 0
+ 11.5u 0 11.501u {vdd} 12u {vdd} 12.001u 0 12.5u 0 12.501u {vdd} 13u {vdd} 13.001u 0
+ 13.5u 0 13.501u {vdd} 13.75u {vdd} 13.751u 0 14u 0 14.001u {vdd} 14.25u {vdd} 14.251u 0
+ 14.5u 0 14.501u {vdd} 15u {vdd} 15.001u 0)
Rclk clks clk 50

* ---------------------------------------------------------------- phase selects
* Each select follows its rising edge by sel_delay, as the sequencer's do.
Vsels sss 0 pwl(0 0
+ {0.5u+sel_delay} 0 {0.501u+sel_delay} {vdd} {1.0u+sel_delay} {vdd} {1.001u+sel_delay} 0
+ {3.5u+sel_delay} 0 {3.501u+sel_delay} {vdd} {4.0u+sel_delay} {vdd} {4.001u+sel_delay} 0
+ {5.5u+sel_delay} 0 {5.501u+sel_delay} {vdd} {6.0u+sel_delay} {vdd} {6.001u+sel_delay} 0
+ {8.5u+sel_delay} 0 {8.501u+sel_delay} {vdd} {9.0u+sel_delay} {vdd} {9.001u+sel_delay} 0
+ {10.5u+sel_delay} 0 {10.501u+sel_delay} {vdd} {11.0u+sel_delay} {vdd} {11.001u+sel_delay} 0
+ {13.5u+sel_delay} 0 {13.501u+sel_delay} {vdd} {14.0u+sel_delay} {vdd} {14.001u+sel_delay} 0)
Vself ssf 0 pwl(0 0
+ {1.0u+sel_delay} 0 {1.001u+sel_delay} {vdd} {1.5u+sel_delay} {vdd} {1.501u+sel_delay} 0
+ {4.0u+sel_delay} 0 {4.001u+sel_delay} {vdd} {4.5u+sel_delay} {vdd} {4.501u+sel_delay} 0
+ {6.0u+sel_delay} 0 {6.001u+sel_delay} {vdd} {6.5u+sel_delay} {vdd} {6.501u+sel_delay} 0
+ {9.0u+sel_delay} 0 {9.001u+sel_delay} {vdd} {9.5u+sel_delay} {vdd} {9.501u+sel_delay} 0
+ {11.0u+sel_delay} 0 {11.001u+sel_delay} {vdd} {11.5u+sel_delay} {vdd} {11.501u+sel_delay} 0
+ {14.0u+sel_delay} 0 {14.001u+sel_delay} {vdd} {14.5u+sel_delay} {vdd} {14.501u+sel_delay} 0)
Vsela ssa 0 pwl(0 0
+ {1.5u+sel_delay} 0 {1.501u+sel_delay} {vdd} {2.5u+sel_delay} {vdd} {2.501u+sel_delay} 0
+ {4.5u+sel_delay} 0 {4.501u+sel_delay} {vdd} {5.5u+sel_delay} {vdd} {5.501u+sel_delay} 0
+ {6.5u+sel_delay} 0 {6.501u+sel_delay} {vdd} {7.5u+sel_delay} {vdd} {7.501u+sel_delay} 0
+ {9.5u+sel_delay} 0 {9.501u+sel_delay} {vdd} {10.5u+sel_delay} {vdd} {10.501u+sel_delay} 0
+ {11.5u+sel_delay} 0 {11.501u+sel_delay} {vdd} {12.5u+sel_delay} {vdd} {12.501u+sel_delay} 0
+ {14.5u+sel_delay} 0 {14.501u+sel_delay} {vdd} {15.5u+sel_delay} {vdd} {15.501u+sel_delay} 0)
Vselb ssb 0 pwl(0 0
+ {2.5u+sel_delay} 0 {2.501u+sel_delay} {vdd} {3.5u+sel_delay} {vdd} {3.501u+sel_delay} 0
+ {7.5u+sel_delay} 0 {7.501u+sel_delay} {vdd} {8.5u+sel_delay} {vdd} {8.501u+sel_delay} 0
+ {12.5u+sel_delay} 0 {12.501u+sel_delay} {vdd} {13.5u+sel_delay} {vdd} {13.501u+sel_delay} 0)
Rsels sss sel_s 100
Rself ssf sel_f 100
Rsela ssa sel_a 100
Rselb ssb sel_b 100
Csels sel_s 0 5f
Cself sel_f 0 5f
Csela sel_a 0 5f
Cselb sel_b 0 5f

* ---------------------------------------------------------------- forced decisions
* Each level changes 10 ns after the rising edge that starts its phase, in
* the strobe as a comparator's decision would. The ended phase's sub-DAC
* switch opens up to 5 ns after the edge (ss_hot), and a level that changes
* before then moves the bottom plate of the capacitor that samples next.
Vhi   hs  0 pwl(0 0 2.510u 0 2.511u {vdd} 3.510u {vdd} 3.511u 0 4.510u 0 4.511u {vdd} 5.510u {vdd} 5.511u 0
+ 7.510u 0 7.511u {vdd} 8.510u {vdd} 8.511u 0 9.510u 0 9.511u {vdd} 10.510u {vdd} 10.511u 0
+ 12.510u 0 12.511u {vdd} 13.510u {vdd} 13.511u 0 14.510u 0 14.511u {vdd})
Vlo   ls  0 pwl(0 0 1.510u 0 1.511u {vdd} 2.510u {vdd} 2.511u 0 6.510u 0 6.511u {vdd} 7.510u {vdd} 7.511u 0
+ 11.510u 0 11.511u {vdd} 12.510u {vdd} 12.511u 0)
Ehib  hbs 0 vol='vdd - v(hs)'
Elob  lbs 0 vol='vdd - v(ls)'
Rhi   hs  hi  100
Rhib  hbs hib 100
Rlo   ls  lo  100
Rlob  lbs lob 100

* ---------------------------------------------------------------- comparator load
Xcmphi vdd 0 vout th_hi strobe qh qhb comparator
Xcmplo vdd 0 th_lo vout strobe ql qlb comparator

.save v(vout) v(vcm)
.control
set num_threads=1
tran 2n 15.5u 0 20n
wrdata settle_wave.txt v(vout) v(vcm)
.endc
.end
