mdac residue doubling error through C1 and C2
* ============================================================================
* mdac.sp  doubling error of C1 and C2 at three trim codes
* ============================================================================
*
* The sub-DAC levels are forced from the deck, and the two comparators sit on
* vout with their thresholds as load only. mdac_post.py lists the frames and
* reads the residue at the end of every phase. tools/mdac_stimulus.py writes
* the sources below from that list.

.include $ROOT/benches/tb_core.spi
* Leave chgtol at its default. At 1e-13 the charge that each phase edge
* leaves on the summing node scatters by tens of microvolts from transfer to
* transfer, which the fit reads as slope. reltol 1e-3 moves a region by up to
* 0.0065% against reltol 1e-5 with a 5 ns step, 5e-4 by 0.0024%.
.options klu reltol=5e-4 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------- frames
* Each frame is S and F of 0.5 us, then amplify phases of 1 us with their
* forced levels (A through C1, B through C2), 26 frames and 122 phases in
* all. Every transfer's output is the next one's input.
*
* Only the first transfer of a frame is free of the op-amp's offset (about
* 0.1 V at an end code), and a carried transfer also remembers the sub-DAC
* level of the phase before it by up to 0.25 mV. The points of a region
* therefore share their kind and the previous level. The offset moves by
* about 10 mV between mismatch samples, so a carried residue moves by up to
* 36 mV by the fourth transfer, and every frame keeps its residues inside
* the range of their levels and within 0.515 V for 12 mV of offset.

* ---------------------------------------------------------------- input
* Each value changes on the clock edge that starts the last amplify phase
* before the sampling phase that takes it, so it adds no breakpoint.
Vin   ins  0 pwl(0u 0.3075 4.5u 0.3075 4.501u 0.4750 9.5u 0.4750 9.501u 0.6725
+ 13.5u 0.6725 13.501u 0.9875 16.5u 0.9875 16.501u 1.1100 19.5u 1.1100
+ 19.501u 1.1450 23.5u 1.1450 23.501u 1.2050 27.5u 1.2050 27.501u 1.2975
+ 30.5u 1.2975 30.501u 0.3075 35.5u 0.3075 35.501u 0.4225 38.5u 0.4225
+ 38.501u 0.6400 43.5u 0.6400 43.501u 0.8600 46.5u 0.8600 46.501u 0.9500
+ 48.5u 0.9500 48.501u 1.1225 53.5u 1.1225 53.501u 1.1800 57.5u 1.1800
+ 57.501u 1.2750 60.5u 1.2750 60.501u 1.2850 62.5u 1.2850 62.501u 0.3025
+ 64.5u 0.3025 64.501u 0.3250 67.5u 0.3250 67.501u 0.4200 71.5u 0.4200
+ 71.501u 0.4800 75.5u 0.4800 75.501u 0.5050 78.5u 0.5050 78.501u 0.6100
+ 81.5u 0.6100 81.501u 0.9525 85.5u 0.9525 85.501u 1.1350 90.5u 1.1350
+ 90.501u 1.2925)
Rin   ins vin 100
Cin   vin 0 10p

* ---------------------------------------------------------------- trim code
* 0, then +15 from 26.5 us and -16 from 45.5 us, on the edge of a sampling phase
Vt4   ts4  0 pwl(0u 0 63.5u 0 63.501u {vdd})
Rt4   ts4  tp4 1k
Vt30  ts30 0 pwl(0u 0 31.5u 0 31.501u {vdd} 63.5u {vdd} 63.501u 0)
Rt3   ts30 tp3 1k
Rt2   ts30 tp2 1k
Rt1   ts30 tp1 1k
Rt0   ts30 tp0 1k

* ---------------------------------------------------------------- clock
Vclk  clks 0 pwl(0u 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 1u 0 1.001u {vdd}
+ 1.25u {vdd} 1.251u 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd}
+ 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0 4.5u 0 4.501u {vdd}
+ 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 5.75u {vdd} 5.751u 0 6u 0 6.001u {vdd}
+ 6.25u {vdd} 6.251u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd}
+ 8u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0 9.5u 0 9.501u {vdd}
+ 10u {vdd} 10.001u 0 10.5u 0 10.501u {vdd} 10.75u {vdd} 10.751u 0 11u 0
+ 11.001u {vdd} 11.25u {vdd} 11.251u 0 11.5u 0 11.501u {vdd} 12u {vdd} 12.001u 0
+ 12.5u 0 12.501u {vdd} 13u {vdd} 13.001u 0 13.5u 0 13.501u {vdd} 14u {vdd}
+ 14.001u 0 14.5u 0 14.501u {vdd} 14.75u {vdd} 14.751u 0 15u 0 15.001u {vdd}
+ 15.25u {vdd} 15.251u 0 15.5u 0 15.501u {vdd} 16u {vdd} 16.001u 0 16.5u 0
+ 16.501u {vdd} 17u {vdd} 17.001u 0 17.5u 0 17.501u {vdd} 17.75u {vdd} 17.751u 0
+ 18u 0 18.001u {vdd} 18.25u {vdd} 18.251u 0 18.5u 0 18.501u {vdd} 19u {vdd}
+ 19.001u 0 19.5u 0 19.501u {vdd} 20u {vdd} 20.001u 0 20.5u 0 20.501u {vdd}
+ 20.75u {vdd} 20.751u 0 21u 0 21.001u {vdd} 21.25u {vdd} 21.251u 0 21.5u 0
+ 21.501u {vdd} 22u {vdd} 22.001u 0 22.5u 0 22.501u {vdd} 23u {vdd} 23.001u 0
+ 23.5u 0 23.501u {vdd} 24u {vdd} 24.001u 0 24.5u 0 24.501u {vdd} 24.75u {vdd}
+ 24.751u 0 25u 0 25.001u {vdd} 25.25u {vdd} 25.251u 0 25.5u 0 25.501u {vdd}
+ 26u {vdd} 26.001u 0 26.5u 0 26.501u {vdd} 27u {vdd} 27.001u 0 27.5u 0
+ 27.501u {vdd} 28u {vdd} 28.001u 0 28.5u 0 28.501u {vdd} 28.75u {vdd} 28.751u 0
+ 29u 0 29.001u {vdd} 29.25u {vdd} 29.251u 0 29.5u 0 29.501u {vdd} 30u {vdd}
+ 30.001u 0 30.5u 0 30.501u {vdd} 31u {vdd} 31.001u 0 31.5u 0 31.501u {vdd}
+ 31.75u {vdd} 31.751u 0 32u 0 32.001u {vdd} 32.25u {vdd} 32.251u 0 32.5u 0
+ 32.501u {vdd} 33u {vdd} 33.001u 0 33.5u 0 33.501u {vdd} 34u {vdd} 34.001u 0
+ 34.5u 0 34.501u {vdd} 35u {vdd} 35.001u 0 35.5u 0 35.501u {vdd} 36u {vdd}
+ 36.001u 0 36.5u 0 36.501u {vdd} 36.75u {vdd} 36.751u 0 37u 0 37.001u {vdd}
+ 37.25u {vdd} 37.251u 0 37.5u 0 37.501u {vdd} 38u {vdd} 38.001u 0 38.5u 0
+ 38.501u {vdd} 39u {vdd} 39.001u 0 39.5u 0 39.501u {vdd} 39.75u {vdd} 39.751u 0
+ 40u 0 40.001u {vdd} 40.25u {vdd} 40.251u 0 40.5u 0 40.501u {vdd} 41u {vdd}
+ 41.001u 0 41.5u 0 41.501u {vdd} 42u {vdd} 42.001u 0 42.5u 0 42.501u {vdd}
+ 43u {vdd} 43.001u 0 43.5u 0 43.501u {vdd} 44u {vdd} 44.001u 0 44.5u 0
+ 44.501u {vdd} 44.75u {vdd} 44.751u 0 45u 0 45.001u {vdd} 45.25u {vdd} 45.251u 0
+ 45.5u 0 45.501u {vdd} 46u {vdd} 46.001u 0 46.5u 0 46.501u {vdd} 47u {vdd}
+ 47.001u 0 47.5u 0 47.501u {vdd} 47.75u {vdd} 47.751u 0 48u 0 48.001u {vdd}
+ 48.25u {vdd} 48.251u 0 48.5u 0 48.501u {vdd} 49u {vdd} 49.001u 0 49.5u 0
+ 49.501u {vdd} 49.75u {vdd} 49.751u 0 50u 0 50.001u {vdd} 50.25u {vdd} 50.251u 0
+ 50.5u 0 50.501u {vdd} 51u {vdd} 51.001u 0 51.5u 0 51.501u {vdd} 52u {vdd}
+ 52.001u 0 52.5u 0 52.501u {vdd} 53u {vdd} 53.001u 0 53.5u 0 53.501u {vdd}
+ 54u {vdd} 54.001u 0 54.5u 0 54.501u {vdd} 54.75u {vdd} 54.751u 0 55u 0
+ 55.001u {vdd} 55.25u {vdd} 55.251u 0 55.5u 0 55.501u {vdd} 56u {vdd} 56.001u 0
+ 56.5u 0 56.501u {vdd} 57u {vdd} 57.001u 0 57.5u 0 57.501u {vdd} 58u {vdd}
+ 58.001u 0 58.5u 0 58.501u {vdd} 58.75u {vdd} 58.751u 0 59u 0 59.001u {vdd}
+ 59.25u {vdd} 59.251u 0 59.5u 0 59.501u {vdd} 60u {vdd} 60.001u 0 60.5u 0
+ 60.501u {vdd} 61u {vdd} 61.001u 0 61.5u 0 61.501u {vdd} 61.75u {vdd} 61.751u 0
+ 62u 0 62.001u {vdd} 62.25u {vdd} 62.251u 0 62.5u 0 62.501u {vdd} 63u {vdd}
+ 63.001u 0 63.5u 0 63.501u {vdd} 63.75u {vdd} 63.751u 0 64u 0 64.001u {vdd}
+ 64.25u {vdd} 64.251u 0 64.5u 0 64.501u {vdd} 65u {vdd} 65.001u 0 65.5u 0
+ 65.501u {vdd} 65.75u {vdd} 65.751u 0 66u 0 66.001u {vdd} 66.25u {vdd} 66.251u 0
+ 66.5u 0 66.501u {vdd} 67u {vdd} 67.001u 0 67.5u 0 67.501u {vdd} 68u {vdd}
+ 68.001u 0 68.5u 0 68.501u {vdd} 68.75u {vdd} 68.751u 0 69u 0 69.001u {vdd}
+ 69.25u {vdd} 69.251u 0 69.5u 0 69.501u {vdd} 70u {vdd} 70.001u 0 70.5u 0
+ 70.501u {vdd} 71u {vdd} 71.001u 0 71.5u 0 71.501u {vdd} 72u {vdd} 72.001u 0
+ 72.5u 0 72.501u {vdd} 72.75u {vdd} 72.751u 0 73u 0 73.001u {vdd} 73.25u {vdd}
+ 73.251u 0 73.5u 0 73.501u {vdd} 74u {vdd} 74.001u 0 74.5u 0 74.501u {vdd}
+ 75u {vdd} 75.001u 0 75.5u 0 75.501u {vdd} 76u {vdd} 76.001u 0 76.5u 0
+ 76.501u {vdd} 76.75u {vdd} 76.751u 0 77u 0 77.001u {vdd} 77.25u {vdd} 77.251u 0
+ 77.5u 0 77.501u {vdd} 78u {vdd} 78.001u 0 78.5u 0 78.501u {vdd} 79u {vdd}
+ 79.001u 0 79.5u 0 79.501u {vdd} 79.75u {vdd} 79.751u 0 80u 0 80.001u {vdd}
+ 80.25u {vdd} 80.251u 0 80.5u 0 80.501u {vdd} 81u {vdd} 81.001u 0 81.5u 0
+ 81.501u {vdd} 82u {vdd} 82.001u 0 82.5u 0 82.501u {vdd} 82.75u {vdd} 82.751u 0
+ 83u 0 83.001u {vdd} 83.25u {vdd} 83.251u 0 83.5u 0 83.501u {vdd} 84u {vdd}
+ 84.001u 0 84.5u 0 84.501u {vdd} 85u {vdd} 85.001u 0 85.5u 0 85.501u {vdd}
+ 86u {vdd} 86.001u 0 86.5u 0 86.501u {vdd} 86.75u {vdd} 86.751u 0 87u 0
+ 87.001u {vdd} 87.25u {vdd} 87.251u 0 87.5u 0 87.501u {vdd} 88u {vdd} 88.001u 0
+ 88.5u 0 88.501u {vdd} 89u {vdd} 89.001u 0 89.5u 0 89.501u {vdd} 90u {vdd}
+ 90.001u 0 90.5u 0 90.501u {vdd} 91u {vdd} 91.001u 0 91.5u 0 91.501u {vdd}
+ 91.75u {vdd} 91.751u 0 92u 0 92.001u {vdd} 92.25u {vdd} 92.251u 0 92.5u 0
+ 92.501u {vdd} 93u {vdd} 93.001u 0 93.5u 0 93.501u {vdd} 94u {vdd} 94.001u 0
+ 94.5u 0 94.501u {vdd} 95u {vdd} 95.001u 0 95.5u 0 95.501u {vdd} 96u {vdd}
+ 96.001u 0)
Rclk  clks clk 50

* ---------------------------------------------------------------- phase selects
* Each select ramps over 2 ns from its rising edge, so it crosses mid-supply
* 0.5 ns after the clock, as the sequencer's do, and shares the edge's first
* breakpoint.
Vsels sss  0 pwl(0u 0 0.5u 0 0.502u {vdd} 1u {vdd} 1.002u 0 5.5u 0 5.502u {vdd}
+ 6u {vdd} 6.002u 0 10.5u 0 10.502u {vdd} 11u {vdd} 11.002u 0 14.5u 0 14.502u {vdd}
+ 15u {vdd} 15.002u 0 17.5u 0 17.502u {vdd} 18u {vdd} 18.002u 0 20.5u 0
+ 20.502u {vdd} 21u {vdd} 21.002u 0 24.5u 0 24.502u {vdd} 25u {vdd} 25.002u 0
+ 28.5u 0 28.502u {vdd} 29u {vdd} 29.002u 0 31.5u 0 31.502u {vdd} 32u {vdd}
+ 32.002u 0 36.5u 0 36.502u {vdd} 37u {vdd} 37.002u 0 39.5u 0 39.502u {vdd}
+ 40u {vdd} 40.002u 0 44.5u 0 44.502u {vdd} 45u {vdd} 45.002u 0 47.5u 0
+ 47.502u {vdd} 48u {vdd} 48.002u 0 49.5u 0 49.502u {vdd} 50u {vdd} 50.002u 0
+ 54.5u 0 54.502u {vdd} 55u {vdd} 55.002u 0 58.5u 0 58.502u {vdd} 59u {vdd}
+ 59.002u 0 61.5u 0 61.502u {vdd} 62u {vdd} 62.002u 0 63.5u 0 63.502u {vdd}
+ 64u {vdd} 64.002u 0 65.5u 0 65.502u {vdd} 66u {vdd} 66.002u 0 68.5u 0
+ 68.502u {vdd} 69u {vdd} 69.002u 0 72.5u 0 72.502u {vdd} 73u {vdd} 73.002u 0
+ 76.5u 0 76.502u {vdd} 77u {vdd} 77.002u 0 79.5u 0 79.502u {vdd} 80u {vdd}
+ 80.002u 0 82.5u 0 82.502u {vdd} 83u {vdd} 83.002u 0 86.5u 0 86.502u {vdd}
+ 87u {vdd} 87.002u 0 91.5u 0 91.502u {vdd} 92u {vdd} 92.002u 0)
Vself ssf  0 pwl(0u 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0 6u 0 6.002u {vdd}
+ 6.5u {vdd} 6.502u 0 11u 0 11.002u {vdd} 11.5u {vdd} 11.502u 0 15u 0 15.002u {vdd}
+ 15.5u {vdd} 15.502u 0 18u 0 18.002u {vdd} 18.5u {vdd} 18.502u 0 21u 0
+ 21.002u {vdd} 21.5u {vdd} 21.502u 0 25u 0 25.002u {vdd} 25.5u {vdd} 25.502u 0
+ 29u 0 29.002u {vdd} 29.5u {vdd} 29.502u 0 32u 0 32.002u {vdd} 32.5u {vdd}
+ 32.502u 0 37u 0 37.002u {vdd} 37.5u {vdd} 37.502u 0 40u 0 40.002u {vdd}
+ 40.5u {vdd} 40.502u 0 45u 0 45.002u {vdd} 45.5u {vdd} 45.502u 0 48u 0
+ 48.002u {vdd} 48.5u {vdd} 48.502u 0 50u 0 50.002u {vdd} 50.5u {vdd} 50.502u 0
+ 55u 0 55.002u {vdd} 55.5u {vdd} 55.502u 0 59u 0 59.002u {vdd} 59.5u {vdd}
+ 59.502u 0 62u 0 62.002u {vdd} 62.5u {vdd} 62.502u 0 64u 0 64.002u {vdd}
+ 64.5u {vdd} 64.502u 0 66u 0 66.002u {vdd} 66.5u {vdd} 66.502u 0 69u 0
+ 69.002u {vdd} 69.5u {vdd} 69.502u 0 73u 0 73.002u {vdd} 73.5u {vdd} 73.502u 0
+ 77u 0 77.002u {vdd} 77.5u {vdd} 77.502u 0 80u 0 80.002u {vdd} 80.5u {vdd}
+ 80.502u 0 83u 0 83.002u {vdd} 83.5u {vdd} 83.502u 0 87u 0 87.002u {vdd}
+ 87.5u {vdd} 87.502u 0 92u 0 92.002u {vdd} 92.5u {vdd} 92.502u 0)
Vsela ssa  0 pwl(0u 0 1.5u 0 1.502u {vdd} 2.5u {vdd} 2.502u 0 3.5u 0 3.502u {vdd}
+ 4.5u {vdd} 4.502u 0 6.5u 0 6.502u {vdd} 7.5u {vdd} 7.502u 0 8.5u 0 8.502u {vdd}
+ 9.5u {vdd} 9.502u 0 11.5u 0 11.502u {vdd} 12.5u {vdd} 12.502u 0 13.5u 0
+ 13.502u {vdd} 14.5u {vdd} 14.502u 0 15.5u 0 15.502u {vdd} 16.5u {vdd} 16.502u 0
+ 18.5u 0 18.502u {vdd} 19.5u {vdd} 19.502u 0 21.5u 0 21.502u {vdd} 22.5u {vdd}
+ 22.502u 0 23.5u 0 23.502u {vdd} 24.5u {vdd} 24.502u 0 25.5u 0 25.502u {vdd}
+ 26.5u {vdd} 26.502u 0 27.5u 0 27.502u {vdd} 28.5u {vdd} 28.502u 0 29.5u 0
+ 29.502u {vdd} 30.5u {vdd} 30.502u 0 32.5u 0 32.502u {vdd} 33.5u {vdd} 33.502u 0
+ 34.5u 0 34.502u {vdd} 35.5u {vdd} 35.502u 0 37.5u 0 37.502u {vdd} 38.5u {vdd}
+ 38.502u 0 40.5u 0 40.502u {vdd} 41.5u {vdd} 41.502u 0 42.5u 0 42.502u {vdd}
+ 43.5u {vdd} 43.502u 0 45.5u 0 45.502u {vdd} 46.5u {vdd} 46.502u 0 48.5u 0
+ 48.502u {vdd} 49.5u {vdd} 49.502u 0 50.5u 0 50.502u {vdd} 51.5u {vdd} 51.502u 0
+ 52.5u 0 52.502u {vdd} 53.5u {vdd} 53.502u 0 55.5u 0 55.502u {vdd} 56.5u {vdd}
+ 56.502u 0 57.5u 0 57.502u {vdd} 58.5u {vdd} 58.502u 0 59.5u 0 59.502u {vdd}
+ 60.5u {vdd} 60.502u 0 62.5u 0 62.502u {vdd} 63.5u {vdd} 63.502u 0 64.5u 0
+ 64.502u {vdd} 65.5u {vdd} 65.502u 0 66.5u 0 66.502u {vdd} 67.5u {vdd} 67.502u 0
+ 69.5u 0 69.502u {vdd} 70.5u {vdd} 70.502u 0 71.5u 0 71.502u {vdd} 72.5u {vdd}
+ 72.502u 0 73.5u 0 73.502u {vdd} 74.5u {vdd} 74.502u 0 75.5u 0 75.502u {vdd}
+ 76.5u {vdd} 76.502u 0 77.5u 0 77.502u {vdd} 78.5u {vdd} 78.502u 0 80.5u 0
+ 80.502u {vdd} 81.5u {vdd} 81.502u 0 83.5u 0 83.502u {vdd} 84.5u {vdd} 84.502u 0
+ 85.5u 0 85.502u {vdd} 86.5u {vdd} 86.502u 0 87.5u 0 87.502u {vdd} 88.5u {vdd}
+ 88.502u 0 89.5u 0 89.502u {vdd} 90.5u {vdd} 90.502u 0 92.5u 0 92.502u {vdd}
+ 93.5u {vdd} 93.502u 0 94.5u 0 94.502u {vdd} 95.5u {vdd} 95.502u 0)
Vselb ssb  0 pwl(0u 0 2.5u 0 2.502u {vdd} 3.5u {vdd} 3.502u 0 4.5u 0 4.502u {vdd}
+ 5.5u {vdd} 5.502u 0 7.5u 0 7.502u {vdd} 8.5u {vdd} 8.502u 0 9.5u 0 9.502u {vdd}
+ 10.5u {vdd} 10.502u 0 12.5u 0 12.502u {vdd} 13.5u {vdd} 13.502u 0 16.5u 0
+ 16.502u {vdd} 17.5u {vdd} 17.502u 0 19.5u 0 19.502u {vdd} 20.5u {vdd} 20.502u 0
+ 22.5u 0 22.502u {vdd} 23.5u {vdd} 23.502u 0 26.5u 0 26.502u {vdd} 27.5u {vdd}
+ 27.502u 0 30.5u 0 30.502u {vdd} 31.5u {vdd} 31.502u 0 33.5u 0 33.502u {vdd}
+ 34.5u {vdd} 34.502u 0 35.5u 0 35.502u {vdd} 36.5u {vdd} 36.502u 0 38.5u 0
+ 38.502u {vdd} 39.5u {vdd} 39.502u 0 41.5u 0 41.502u {vdd} 42.5u {vdd} 42.502u 0
+ 43.5u 0 43.502u {vdd} 44.5u {vdd} 44.502u 0 46.5u 0 46.502u {vdd} 47.5u {vdd}
+ 47.502u 0 51.5u 0 51.502u {vdd} 52.5u {vdd} 52.502u 0 53.5u 0 53.502u {vdd}
+ 54.5u {vdd} 54.502u 0 56.5u 0 56.502u {vdd} 57.5u {vdd} 57.502u 0 60.5u 0
+ 60.502u {vdd} 61.5u {vdd} 61.502u 0 67.5u 0 67.502u {vdd} 68.5u {vdd} 68.502u 0
+ 70.5u 0 70.502u {vdd} 71.5u {vdd} 71.502u 0 74.5u 0 74.502u {vdd} 75.5u {vdd}
+ 75.502u 0 78.5u 0 78.502u {vdd} 79.5u {vdd} 79.502u 0 81.5u 0 81.502u {vdd}
+ 82.5u {vdd} 82.502u 0 84.5u 0 84.502u {vdd} 85.5u {vdd} 85.502u 0 88.5u 0
+ 88.502u {vdd} 89.5u {vdd} 89.502u 0 90.5u 0 90.502u {vdd} 91.5u {vdd} 91.502u 0
+ 93.5u 0 93.502u {vdd} 94.5u {vdd} 94.502u 0 95.5u 0 95.502u {vdd})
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
Vhi   hs   0 pwl(0u 0 8.51u 0 8.511u {vdd} 9.51u {vdd} 9.511u 0 12.51u 0
+ 12.511u {vdd} 13.51u {vdd} 13.511u 0 15.51u 0 15.511u {vdd} 16.51u {vdd} 16.511u 0
+ 18.51u 0 18.511u {vdd} 19.51u {vdd} 19.511u 0 21.51u 0 21.511u {vdd} 23.51u {vdd}
+ 23.511u 0 25.51u 0 25.511u {vdd} 27.51u {vdd} 27.511u 0 29.51u 0 29.511u {vdd}
+ 32.51u {vdd} 32.511u 0 41.51u 0 41.511u {vdd} 42.51u {vdd} 42.511u 0 48.51u 0
+ 48.511u {vdd} 52.51u {vdd} 52.511u 0 55.51u 0 55.511u {vdd} 57.51u {vdd} 57.511u 0
+ 59.51u 0 59.511u {vdd} 64.51u {vdd} 64.511u 0 83.51u 0 83.511u {vdd} 84.51u {vdd}
+ 84.511u 0 87.51u 0 87.511u {vdd} 89.51u {vdd} 89.511u 0 92.51u 0 92.511u {vdd})
Vlo   ls   0 pwl(0u 0 1.51u 0 1.511u {vdd} 8.51u {vdd} 8.511u 0 11.51u 0
+ 11.511u {vdd} 12.51u {vdd} 12.511u 0 32.51u 0 32.511u {vdd} 41.51u {vdd} 41.511u 0
+ 64.51u 0 64.511u {vdd} 71.51u {vdd} 71.511u 0 73.51u 0 73.511u {vdd} 75.51u {vdd}
+ 75.511u 0 77.51u 0 77.511u {vdd} 78.51u {vdd} 78.511u 0 80.51u 0 80.511u {vdd}
+ 81.51u {vdd} 81.511u 0 84.51u 0 84.511u {vdd} 85.51u {vdd} 85.511u 0 89.51u 0
+ 89.511u {vdd} 90.51u {vdd} 90.511u 0)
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
tran 2n 96.5u 0 100n
wrdata mdac_wave.txt v(vout) v(vcm)
rusage time totiter accept rejected
.endc
.end
