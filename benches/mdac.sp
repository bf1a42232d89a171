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
* Each value changes on the clock edge that starts the last amplify phase
* before the sampling phase that takes it, so it adds no breakpoint.
Vin   ins  0 pwl(0 0.400 4.5u 0.400 4.501u 1.175 9.5u 1.175 9.501u 0.495 12.5u 0.495
+ 12.501u 1.250 15.5u 1.250 15.501u 0.425 20.5u 0.425 20.501u 0.630 25.5u 0.630
+ 25.501u 0.975 28.5u 0.975 28.501u 1.090 31.5u 1.090 31.501u 0.970 36.5u 0.970
+ 36.501u 1.175 41.5u 1.175 41.501u 0.495 44.5u 0.495 44.501u 0.620)
Rin   ins vin 100
Cin   vin 0 10p

* ---------------------------------------------------------------- trim code
* 0, then +15 from 16.5 us and -16 from 32.5 us, on the edge of a sampling phase
Vt4   ts4  0 pwl(0 0 32.5u 0 32.501u {vdd})
Rt4   ts4  tp4 1k
Vt30  ts30 0 pwl(0 0 16.5u 0 16.501u {vdd} 32.5u {vdd} 32.501u 0)
Rt3   ts30 tp3 1k
Rt2   ts30 tp2 1k
Rt1   ts30 tp1 1k
Rt0   ts30 tp0 1k

* ---------------------------------------------------------------- clock
Vclk  clks 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 1u 0 1.001u {vdd}
+ 1.25u {vdd} 1.251u 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd}
+ 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0 4.5u 0 4.501u {vdd}
+ 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 5.75u {vdd} 5.751u 0 6u 0 6.001u {vdd}
+ 6.25u {vdd} 6.251u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd}
+ 8u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0 9.5u 0 9.501u {vdd}
+ 10u {vdd} 10.001u 0 10.5u 0 10.501u {vdd} 10.75u {vdd} 10.751u 0 11u 0
+ 11.001u {vdd} 11.25u {vdd} 11.251u 0 11.5u 0 11.501u {vdd} 12u {vdd} 12.001u 0
+ 12.5u 0 12.501u {vdd} 13u {vdd} 13.001u 0 13.5u 0 13.501u {vdd} 13.75u {vdd}
+ 13.751u 0 14u 0 14.001u {vdd} 14.25u {vdd} 14.251u 0 14.5u 0 14.501u {vdd}
+ 15u {vdd} 15.001u 0 15.5u 0 15.501u {vdd} 16u {vdd} 16.001u 0 16.5u 0 16.501u {vdd}
+ 16.75u {vdd} 16.751u 0 17u 0 17.001u {vdd} 17.25u {vdd} 17.251u 0 17.5u 0
+ 17.501u {vdd} 18u {vdd} 18.001u 0 18.5u 0 18.501u {vdd} 19u {vdd} 19.001u 0 19.5u 0
+ 19.501u {vdd} 20u {vdd} 20.001u 0 20.5u 0 20.501u {vdd} 21u {vdd} 21.001u 0 21.5u 0
+ 21.501u {vdd} 21.75u {vdd} 21.751u 0 22u 0 22.001u {vdd} 22.25u {vdd} 22.251u 0
+ 22.5u 0 22.501u {vdd} 23u {vdd} 23.001u 0 23.5u 0 23.501u {vdd} 24u {vdd} 24.001u 0
+ 24.5u 0 24.501u {vdd} 25u {vdd} 25.001u 0 25.5u 0 25.501u {vdd} 26u {vdd} 26.001u 0
+ 26.5u 0 26.501u {vdd} 26.75u {vdd} 26.751u 0 27u 0 27.001u {vdd} 27.25u {vdd}
+ 27.251u 0 27.5u 0 27.501u {vdd} 28u {vdd} 28.001u 0 28.5u 0 28.501u {vdd} 29u {vdd}
+ 29.001u 0 29.5u 0 29.501u {vdd} 29.75u {vdd} 29.751u 0 30u 0 30.001u {vdd}
+ 30.25u {vdd} 30.251u 0 30.5u 0 30.501u {vdd} 31u {vdd} 31.001u 0 31.5u 0
+ 31.501u {vdd} 32u {vdd} 32.001u 0 32.5u 0 32.501u {vdd} 32.75u {vdd} 32.751u 0
+ 33u 0 33.001u {vdd} 33.25u {vdd} 33.251u 0 33.5u 0 33.501u {vdd} 34u {vdd}
+ 34.001u 0 34.5u 0 34.501u {vdd} 35u {vdd} 35.001u 0 35.5u 0 35.501u {vdd} 36u {vdd}
+ 36.001u 0 36.5u 0 36.501u {vdd} 37u {vdd} 37.001u 0 37.5u 0 37.501u {vdd}
+ 37.75u {vdd} 37.751u 0 38u 0 38.001u {vdd} 38.25u {vdd} 38.251u 0 38.5u 0
+ 38.501u {vdd} 39u {vdd} 39.001u 0 39.5u 0 39.501u {vdd} 40u {vdd} 40.001u 0 40.5u 0
+ 40.501u {vdd} 41u {vdd} 41.001u 0 41.5u 0 41.501u {vdd} 42u {vdd} 42.001u 0 42.5u 0
+ 42.501u {vdd} 42.75u {vdd} 42.751u 0 43u 0 43.001u {vdd} 43.25u {vdd} 43.251u 0
+ 43.5u 0 43.501u {vdd} 44u {vdd} 44.001u 0 44.5u 0 44.501u {vdd} 45u {vdd} 45.001u 0
+ 45.5u 0 45.501u {vdd} 45.75u {vdd} 45.751u 0 46u 0 46.001u {vdd} 46.25u {vdd}
+ 46.251u 0 46.5u 0 46.501u {vdd} 47u {vdd} 47.001u 0 47.5u 0 47.501u {vdd} 48u {vdd}
+ 48.001u 0)
Rclk  clks clk 50

* ---------------------------------------------------------------- phase selects
* Each select ramps over 2 ns from its rising edge, so it crosses mid-supply
* 0.5 ns after the clock, as the sequencer's do, and shares the edge's first
* breakpoint.
Vsels sss  0 pwl(0 0 0.5u 0 0.502u {vdd} 1u {vdd} 1.002u 0 5.5u 0 5.502u {vdd}
+ 6u {vdd} 6.002u 0 10.5u 0 10.502u {vdd} 11u {vdd} 11.002u 0 13.5u 0 13.502u {vdd}
+ 14u {vdd} 14.002u 0 16.5u 0 16.502u {vdd} 17u {vdd} 17.002u 0 21.5u 0 21.502u {vdd}
+ 22u {vdd} 22.002u 0 26.5u 0 26.502u {vdd} 27u {vdd} 27.002u 0 29.5u 0 29.502u {vdd}
+ 30u {vdd} 30.002u 0 32.5u 0 32.502u {vdd} 33u {vdd} 33.002u 0 37.5u 0 37.502u {vdd}
+ 38u {vdd} 38.002u 0 42.5u 0 42.502u {vdd} 43u {vdd} 43.002u 0 45.5u 0 45.502u {vdd}
+ 46u {vdd} 46.002u 0)
Vself ssf  0 pwl(0 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0 6u 0 6.002u {vdd}
+ 6.5u {vdd} 6.502u 0 11u 0 11.002u {vdd} 11.5u {vdd} 11.502u 0 14u 0 14.002u {vdd}
+ 14.5u {vdd} 14.502u 0 17u 0 17.002u {vdd} 17.5u {vdd} 17.502u 0 22u 0 22.002u {vdd}
+ 22.5u {vdd} 22.502u 0 27u 0 27.002u {vdd} 27.5u {vdd} 27.502u 0 30u 0 30.002u {vdd}
+ 30.5u {vdd} 30.502u 0 33u 0 33.002u {vdd} 33.5u {vdd} 33.502u 0 38u 0 38.002u {vdd}
+ 38.5u {vdd} 38.502u 0 43u 0 43.002u {vdd} 43.5u {vdd} 43.502u 0 46u 0 46.002u {vdd}
+ 46.5u {vdd} 46.502u 0)
Vsela ssa  0 pwl(0 0 1.5u 0 1.502u {vdd} 2.5u {vdd} 2.502u 0 3.5u 0 3.502u {vdd}
+ 4.5u {vdd} 4.502u 0 6.5u 0 6.502u {vdd} 7.5u {vdd} 7.502u 0 8.5u 0 8.502u {vdd}
+ 9.5u {vdd} 9.502u 0 11.5u 0 11.502u {vdd} 12.5u {vdd} 12.502u 0 14.5u 0
+ 14.502u {vdd} 15.5u {vdd} 15.502u 0 17.5u 0 17.502u {vdd} 18.5u {vdd} 18.502u 0
+ 19.5u 0 19.502u {vdd} 20.5u {vdd} 20.502u 0 22.5u 0 22.502u {vdd} 23.5u {vdd}
+ 23.502u 0 24.5u 0 24.502u {vdd} 25.5u {vdd} 25.502u 0 27.5u 0 27.502u {vdd}
+ 28.5u {vdd} 28.502u 0 30.5u 0 30.502u {vdd} 31.5u {vdd} 31.502u 0 33.5u 0
+ 33.502u {vdd} 34.5u {vdd} 34.502u 0 35.5u 0 35.502u {vdd} 36.5u {vdd} 36.502u 0
+ 38.5u 0 38.502u {vdd} 39.5u {vdd} 39.502u 0 40.5u 0 40.502u {vdd} 41.5u {vdd}
+ 41.502u 0 43.5u 0 43.502u {vdd} 44.5u {vdd} 44.502u 0 46.5u 0 46.502u {vdd}
+ 47.5u {vdd} 47.502u 0)
Vselb ssb  0 pwl(0 0 2.5u 0 2.502u {vdd} 3.5u {vdd} 3.502u 0 4.5u 0 4.502u {vdd}
+ 5.5u {vdd} 5.502u 0 7.5u 0 7.502u {vdd} 8.5u {vdd} 8.502u 0 9.5u 0 9.502u {vdd}
+ 10.5u {vdd} 10.502u 0 12.5u 0 12.502u {vdd} 13.5u {vdd} 13.502u 0 15.5u 0
+ 15.502u {vdd} 16.5u {vdd} 16.502u 0 18.5u 0 18.502u {vdd} 19.5u {vdd} 19.502u 0
+ 20.5u 0 20.502u {vdd} 21.5u {vdd} 21.502u 0 23.5u 0 23.502u {vdd} 24.5u {vdd}
+ 24.502u 0 25.5u 0 25.502u {vdd} 26.5u {vdd} 26.502u 0 28.5u 0 28.502u {vdd}
+ 29.5u {vdd} 29.502u 0 31.5u 0 31.502u {vdd} 32.5u {vdd} 32.502u 0 34.5u 0
+ 34.502u {vdd} 35.5u {vdd} 35.502u 0 36.5u 0 36.502u {vdd} 37.5u {vdd} 37.502u 0
+ 39.5u 0 39.502u {vdd} 40.5u {vdd} 40.502u 0 41.5u 0 41.502u {vdd} 42.5u {vdd}
+ 42.502u 0 44.5u 0 44.502u {vdd} 45.5u {vdd} 45.502u 0 47.5u 0 47.502u {vdd})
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
* then leaks charge into the summing node. A level holds through S and F,
* where the sub-DAC is idle.
Vhi   hs   0 pwl(0 0 6.51u 0 6.511u {vdd} 8.51u {vdd} 8.511u 0 14.51u 0 14.511u {vdd}
+ 17.51u {vdd} 17.511u 0 20.51u 0 20.511u {vdd} 22.51u {vdd} 22.511u 0 23.51u 0
+ 23.511u {vdd} 24.51u {vdd} 24.511u 0 27.51u 0 27.511u {vdd} 28.51u {vdd} 28.511u 0
+ 30.51u 0 30.511u {vdd} 31.51u {vdd} 31.511u 0 33.51u 0 33.511u {vdd} 34.51u {vdd}
+ 34.511u 0 38.51u 0 38.511u {vdd} 40.51u {vdd} 40.511u 0 47.51u 0 47.511u {vdd})
Vlo   ls   0 pwl(0 0 1.51u 0 1.511u {vdd} 3.51u {vdd} 3.511u 0 4.51u 0 4.511u {vdd}
+ 6.51u {vdd} 6.511u 0 11.51u 0 11.511u {vdd} 12.51u {vdd} 12.511u 0 17.51u 0
+ 17.511u {vdd} 19.51u {vdd} 19.511u 0 22.51u 0 22.511u {vdd} 23.51u {vdd} 23.511u 0
+ 28.51u 0 28.511u {vdd} 30.51u {vdd} 30.511u 0 34.51u 0 34.511u {vdd} 35.51u {vdd}
+ 35.511u 0 41.51u 0 41.511u {vdd} 44.51u {vdd} 44.511u 0 46.51u 0 46.511u {vdd}
+ 47.51u {vdd} 47.511u 0)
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
tran 2n 48.5u 0 100n
wrdata mdac_wave.txt v(vout) v(vcm)
rusage time totiter accept rejected
.endc
.end
