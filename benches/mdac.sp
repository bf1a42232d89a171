mdac residue doubling error through C1 and C2
* ============================================================================
* mdac.sp  doubling error of C1 and C2 at three trim codes
* ============================================================================
*
* The sub-DAC levels are forced from the deck, and the two comparators sit on
* vout with their thresholds as load only. mdac_post.py reads the residue at
* the end of every phase.

.include $ROOT/benches/tb_core.spi
.options klu reltol=2e-4 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------- frames
* Each frame is S and F of 0.5 us, then amplify phases of 1 us with their
* forced levels (A through C1, B through C2).
*
*  start  code  vin-Vcm  phases
*    0.5u     0  -0.400  A- B- A0 B-
*    5.5u     0  +0.375  A+ B+ A0 B0
*   10.5u     0  -0.305  A- B0
*   13.5u     0  +0.450  A+ B+
*   16.5u   +15  -0.375  A- B- A0 B+
*   21.5u   +15  -0.170  A- B+ A0 B0
*   26.5u   +15  +0.175  A+ B-
*   29.5u   +15  +0.290  A+ B0
*   32.5u   -16  +0.170  A+ B- A0 B0
*   37.5u   -16  +0.375  A+ B+ A0 B-
*   42.5u   -16  -0.305  A- B0
*   45.5u   -16  -0.180  A- B+
*
* Only the first transfer of a frame is free of the op-amp's offset (about
* 0.1 V at an end code), so the two points of a region come from transfers of
* one kind. Every residue lies at least 10 mV inside the region of its level,
* plus its share of a 12.5 mV spread of that offset.

* ---------------------------------------------------------------- input
* Each value changes 0.9 us before the sampling phase that takes it.
Vin   ins 0 pwl(0 0.400 4.6u 0.400 4.601u 1.175 9.6u 1.175
+ 9.601u 0.495 12.6u 0.495 12.601u 1.250 15.6u 1.250
+ 15.601u 0.425 20.6u 0.425 20.601u 0.630 25.6u 0.630
+ 25.601u 0.975 28.6u 0.975 28.601u 1.090 31.6u 1.090
+ 31.601u 0.970 36.6u 0.970 36.601u 1.175 41.6u 1.175
+ 41.601u 0.495 44.6u 0.495 44.601u 0.620)
Rin   ins vin 100
Cin   vin 0 10p

* ---------------------------------------------------------------- trim code
* 0, then +15 from 16.55 us and -16 from 32.55 us, early in a sampling phase
Vt4   ts4  0 pwl(0 0 32.55u 0 32.551u {vdd})
Rt4   ts4  tp4 1k
Vt30  ts30 0 pwl(0 0 16.55u 0 16.551u {vdd} 32.55u {vdd} 32.551u 0)
Rt3   ts30 tp3 1k
Rt2   ts30 tp2 1k
Rt1   ts30 tp1 1k
Rt0   ts30 tp0 1k

* ---------------------------------------------------------------- clock
Vclk  clks 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 1u 0
+ 1.001u {vdd} 1.25u {vdd} 1.251u 0 1.5u 0 1.501u {vdd} 2u {vdd}
+ 2.001u 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 3.5u 0
+ 3.501u {vdd} 4u {vdd} 4.001u 0 4.5u 0 4.501u {vdd} 5u {vdd}
+ 5.001u 0 5.5u 0 5.501u {vdd} 5.75u {vdd} 5.751u 0 6u 0
+ 6.001u {vdd} 6.25u {vdd} 6.251u 0 6.5u 0 6.501u {vdd} 7u {vdd}
+ 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0 8.5u 0
+ 8.501u {vdd} 9u {vdd} 9.001u 0 9.5u 0 9.501u {vdd} 10u {vdd}
+ 10.001u 0 10.5u 0 10.501u {vdd} 10.75u {vdd} 10.751u 0 11u 0
+ 11.001u {vdd} 11.25u {vdd} 11.251u 0 11.5u 0 11.501u {vdd} 12u {vdd}
+ 12.001u 0 12.5u 0 12.501u {vdd} 13u {vdd} 13.001u 0 13.5u 0
+ 13.501u {vdd} 13.75u {vdd} 13.751u 0 14u 0 14.001u {vdd} 14.25u {vdd}
+ 14.251u 0 14.5u 0 14.501u {vdd} 15u {vdd} 15.001u 0 15.5u 0
+ 15.501u {vdd} 16u {vdd} 16.001u 0 16.5u 0 16.501u {vdd} 16.75u {vdd}
+ 16.751u 0 17u 0 17.001u {vdd} 17.25u {vdd} 17.251u 0 17.5u 0
+ 17.501u {vdd} 18u {vdd} 18.001u 0 18.5u 0 18.501u {vdd} 19u {vdd}
+ 19.001u 0 19.5u 0 19.501u {vdd} 20u {vdd} 20.001u 0 20.5u 0
+ 20.501u {vdd} 21u {vdd} 21.001u 0 21.5u 0 21.501u {vdd} 21.75u {vdd}
+ 21.751u 0 22u 0 22.001u {vdd} 22.25u {vdd} 22.251u 0 22.5u 0
+ 22.501u {vdd} 23u {vdd} 23.001u 0 23.5u 0 23.501u {vdd} 24u {vdd}
+ 24.001u 0 24.5u 0 24.501u {vdd} 25u {vdd} 25.001u 0 25.5u 0
+ 25.501u {vdd} 26u {vdd} 26.001u 0 26.5u 0 26.501u {vdd} 26.75u {vdd}
+ 26.751u 0 27u 0 27.001u {vdd} 27.25u {vdd} 27.251u 0 27.5u 0
+ 27.501u {vdd} 28u {vdd} 28.001u 0 28.5u 0 28.501u {vdd} 29u {vdd}
+ 29.001u 0 29.5u 0 29.501u {vdd} 29.75u {vdd} 29.751u 0 30u 0
+ 30.001u {vdd} 30.25u {vdd} 30.251u 0 30.5u 0 30.501u {vdd} 31u {vdd}
+ 31.001u 0 31.5u 0 31.501u {vdd} 32u {vdd} 32.001u 0 32.5u 0
+ 32.501u {vdd} 32.75u {vdd} 32.751u 0 33u 0 33.001u {vdd} 33.25u {vdd}
+ 33.251u 0 33.5u 0 33.501u {vdd} 34u {vdd} 34.001u 0 34.5u 0
+ 34.501u {vdd} 35u {vdd} 35.001u 0 35.5u 0 35.501u {vdd} 36u {vdd}
+ 36.001u 0 36.5u 0 36.501u {vdd} 37u {vdd} 37.001u 0 37.5u 0
+ 37.501u {vdd} 37.75u {vdd} 37.751u 0 38u 0 38.001u {vdd} 38.25u {vdd}
+ 38.251u 0 38.5u 0 38.501u {vdd} 39u {vdd} 39.001u 0 39.5u 0
+ 39.501u {vdd} 40u {vdd} 40.001u 0 40.5u 0 40.501u {vdd} 41u {vdd}
+ 41.001u 0 41.5u 0 41.501u {vdd} 42u {vdd} 42.001u 0 42.5u 0
+ 42.501u {vdd} 42.75u {vdd} 42.751u 0 43u 0 43.001u {vdd} 43.25u {vdd}
+ 43.251u 0 43.5u 0 43.501u {vdd} 44u {vdd} 44.001u 0 44.5u 0
+ 44.501u {vdd} 45u {vdd} 45.001u 0 45.5u 0 45.501u {vdd} 45.75u {vdd}
+ 45.751u 0 46u 0 46.001u {vdd} 46.25u {vdd} 46.251u 0 46.5u 0
+ 46.501u {vdd} 47u {vdd} 47.001u 0 47.5u 0 47.501u {vdd} 48u {vdd}
+ 48.001u 0 48.5u 0 48.501u {vdd} 48.75u {vdd} 48.751u 0)
Rclk  clks clk 50

* ---------------------------------------------------------------- phase selects
* Each select follows its rising edge by 0.5 ns, as the sequencer's do.
Vsels sss 0 pwl(0 0 0.5005u 0 0.5015u {vdd} 1.0005u {vdd} 1.0015u 0 5.5005u 0
+ 5.5015u {vdd} 6.0005u {vdd} 6.0015u 0 10.5005u 0 10.5015u {vdd} 11.0005u {vdd}
+ 11.0015u 0 13.5005u 0 13.5015u {vdd} 14.0005u {vdd} 14.0015u 0 16.5005u 0
+ 16.5015u {vdd} 17.0005u {vdd} 17.0015u 0 21.5005u 0 21.5015u {vdd} 22.0005u {vdd}
+ 22.0015u 0 26.5005u 0 26.5015u {vdd} 27.0005u {vdd} 27.0015u 0 29.5005u 0
+ 29.5015u {vdd} 30.0005u {vdd} 30.0015u 0 32.5005u 0 32.5015u {vdd} 33.0005u {vdd}
+ 33.0015u 0 37.5005u 0 37.5015u {vdd} 38.0005u {vdd} 38.0015u 0 42.5005u 0
+ 42.5015u {vdd} 43.0005u {vdd} 43.0015u 0 45.5005u 0 45.5015u {vdd} 46.0005u {vdd}
+ 46.0015u 0)
Vself ssf 0 pwl(0 0 1.0005u 0 1.0015u {vdd} 1.5005u {vdd} 1.5015u 0 6.0005u 0
+ 6.0015u {vdd} 6.5005u {vdd} 6.5015u 0 11.0005u 0 11.0015u {vdd} 11.5005u {vdd}
+ 11.5015u 0 14.0005u 0 14.0015u {vdd} 14.5005u {vdd} 14.5015u 0 17.0005u 0
+ 17.0015u {vdd} 17.5005u {vdd} 17.5015u 0 22.0005u 0 22.0015u {vdd} 22.5005u {vdd}
+ 22.5015u 0 27.0005u 0 27.0015u {vdd} 27.5005u {vdd} 27.5015u 0 30.0005u 0
+ 30.0015u {vdd} 30.5005u {vdd} 30.5015u 0 33.0005u 0 33.0015u {vdd} 33.5005u {vdd}
+ 33.5015u 0 38.0005u 0 38.0015u {vdd} 38.5005u {vdd} 38.5015u 0 43.0005u 0
+ 43.0015u {vdd} 43.5005u {vdd} 43.5015u 0 46.0005u 0 46.0015u {vdd} 46.5005u {vdd}
+ 46.5015u 0)
Vsela ssa 0 pwl(0 0 1.5005u 0 1.5015u {vdd} 2.5005u {vdd} 2.5015u 0 3.5005u 0
+ 3.5015u {vdd} 4.5005u {vdd} 4.5015u 0 6.5005u 0 6.5015u {vdd} 7.5005u {vdd}
+ 7.5015u 0 8.5005u 0 8.5015u {vdd} 9.5005u {vdd} 9.5015u 0 11.5005u 0
+ 11.5015u {vdd} 12.5005u {vdd} 12.5015u 0 14.5005u 0 14.5015u {vdd} 15.5005u {vdd}
+ 15.5015u 0 17.5005u 0 17.5015u {vdd} 18.5005u {vdd} 18.5015u 0 19.5005u 0
+ 19.5015u {vdd} 20.5005u {vdd} 20.5015u 0 22.5005u 0 22.5015u {vdd} 23.5005u {vdd}
+ 23.5015u 0 24.5005u 0 24.5015u {vdd} 25.5005u {vdd} 25.5015u 0 27.5005u 0
+ 27.5015u {vdd} 28.5005u {vdd} 28.5015u 0 30.5005u 0 30.5015u {vdd} 31.5005u {vdd}
+ 31.5015u 0 33.5005u 0 33.5015u {vdd} 34.5005u {vdd} 34.5015u 0 35.5005u 0
+ 35.5015u {vdd} 36.5005u {vdd} 36.5015u 0 38.5005u 0 38.5015u {vdd} 39.5005u {vdd}
+ 39.5015u 0 40.5005u 0 40.5015u {vdd} 41.5005u {vdd} 41.5015u 0 43.5005u 0
+ 43.5015u {vdd} 44.5005u {vdd} 44.5015u 0 46.5005u 0 46.5015u {vdd} 47.5005u {vdd}
+ 47.5015u 0)
Vselb ssb 0 pwl(0 0 2.5005u 0 2.5015u {vdd} 3.5005u {vdd} 3.5015u 0 4.5005u 0
+ 4.5015u {vdd} 5.5005u {vdd} 5.5015u 0 7.5005u 0 7.5015u {vdd} 8.5005u {vdd}
+ 8.5015u 0 9.5005u 0 9.5015u {vdd} 10.5005u {vdd} 10.5015u 0 12.5005u 0
+ 12.5015u {vdd} 13.5005u {vdd} 13.5015u 0 15.5005u 0 15.5015u {vdd} 16.5005u {vdd}
+ 16.5015u 0 18.5005u 0 18.5015u {vdd} 19.5005u {vdd} 19.5015u 0 20.5005u 0
+ 20.5015u {vdd} 21.5005u {vdd} 21.5015u 0 23.5005u 0 23.5015u {vdd} 24.5005u {vdd}
+ 24.5015u 0 25.5005u 0 25.5015u {vdd} 26.5005u {vdd} 26.5015u 0 28.5005u 0
+ 28.5015u {vdd} 29.5005u {vdd} 29.5015u 0 31.5005u 0 31.5015u {vdd} 32.5005u {vdd}
+ 32.5015u 0 34.5005u 0 34.5015u {vdd} 35.5005u {vdd} 35.5015u 0 36.5005u 0
+ 36.5015u {vdd} 37.5005u {vdd} 37.5015u 0 39.5005u 0 39.5015u {vdd} 40.5005u {vdd}
+ 40.5015u 0 41.5005u 0 41.5015u {vdd} 42.5005u {vdd} 42.5015u 0 44.5005u 0
+ 44.5015u {vdd} 45.5005u {vdd} 45.5015u 0 47.5005u 0 47.5015u {vdd} 48.5005u {vdd}
+ 48.5015u 0)
Rsels sss sel_s 100
Rself ssf sel_f 100
Rsela ssa sel_a 100
Rselb ssb sel_b 100
Csels sel_s 0 5f
Cself sel_f 0 5f
Csela sel_a 0 5f
Cselb sel_b 0 5f

* ---------------------------------------------------------------- forced levels
* Each level changes 10 ns after the rising edge that starts its phase, in
* the strobe as a comparator's decision would. The last phase's sub-DAC
* switch opens up to 5 ns after the edge (ss_hot), and a level that changes
* before then drives the floating top plate of C1 above vdd, whose switch
* then leaks charge into the summing node.
Vhi   hs  0 pwl(0 0 6.51u 0 6.511u {vdd} 8.51u {vdd} 8.511u 0 14.51u 0
+ 14.511u {vdd} 16.51u {vdd} 16.511u 0 20.51u 0 20.511u {vdd} 21.51u {vdd}
+ 21.511u 0 23.51u 0 23.511u {vdd} 24.51u {vdd} 24.511u 0 27.51u 0
+ 27.511u {vdd} 28.51u {vdd} 28.511u 0 30.51u 0 30.511u {vdd} 31.51u {vdd}
+ 31.511u 0 33.51u 0 33.511u {vdd} 34.51u {vdd} 34.511u 0 38.51u 0
+ 38.511u {vdd} 40.51u {vdd} 40.511u 0 47.51u 0 47.511u {vdd})
Vlo   ls  0 pwl(0 0 1.51u 0 1.511u {vdd} 3.51u {vdd} 3.511u 0 4.51u 0
+ 4.511u {vdd} 5.51u {vdd} 5.511u 0 11.51u 0 11.511u {vdd} 12.51u {vdd}
+ 12.511u 0 17.51u 0 17.511u {vdd} 19.51u {vdd} 19.511u 0 22.51u 0
+ 22.511u {vdd} 23.51u {vdd} 23.511u 0 28.51u 0 28.511u {vdd} 29.51u {vdd}
+ 29.511u 0 34.51u 0 34.511u {vdd} 35.51u {vdd} 35.511u 0 41.51u 0
+ 41.511u {vdd} 42.51u {vdd} 42.511u 0 43.51u 0 43.511u {vdd} 44.51u {vdd}
+ 44.511u 0 46.51u 0 46.511u {vdd} 47.51u {vdd} 47.511u 0)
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
tran 2n 48.55u 0 20n
wrdata mdac_wave.txt v(vout) v(vcm)
rusage time totiter accept rejected
.endc
.end
