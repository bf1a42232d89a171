mdac residue doubling error through C1 and C2
* ============================================================================
* mdac.sp  residue doubling error of C1 and C2
* ============================================================================
*
* Twelve inputs, four per sub-DAC region, each through S, F, A (C1) and B (C2).
* vout is written out and mdac_post.py fits the slope in each region.

.include $ROOT/benches/tb_core.spi
.options reltol=2e-5 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------- input
Vin   ins 0 pwl(
+ 0 0.3500 4.501e-06 0.3500 4.502e-06 0.4500 8.501e-06 0.4500 8.502e-06 0.5500 
+ 1.2501e-05 0.5500 1.2502e-05 0.6300 1.6501e-05 0.6300 1.6502e-05 0.7000 
+ 2.0501e-05 0.7000 2.0502e-05 0.7700 2.4501e-05 0.7700 2.4502e-05 0.8400 
+ 2.8501e-05 0.8400 2.8502e-05 0.9000 3.2501e-05 0.9000 3.2502e-05 0.9700 
+ 3.6501e-05 0.9700 3.6502e-05 1.0500 4.0501e-05 1.0500 4.0502e-05 1.1500 
+ 4.4501e-05 1.1500 4.4502e-05 1.2500 )
Rin   ins vin 100
Cin   vin 0 10p

* ---------------------------------------------------------------- clock and phase selects
* Phases S F A B repeat every 4 us; selects follow each rising edge by 0.5 ns,
* as the sequencer's do through d_cosim.
Vclk  clks  0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk  clks  clk 50
Vsels ss    0 pulse(0 {vdd} 0.5005u 1n 1n 0.999u 4u)
Rsels ss    sel_s 100
Vself sf    0 pulse(0 {vdd} 1.5005u 1n 1n 0.999u 4u)
Rself sf    sel_f 100
Vsela sa    0 pulse(0 {vdd} 2.5005u 1n 1n 0.999u 4u)
Rsela sa    sel_a 100
Vselb sb    0 pulse(0 {vdd} 3.5005u 1n 1n 0.999u 4u)
Rselb sb    sel_b 100
Csels sel_s 0 5f
Cself sel_f 0 5f
Csela sel_a 0 5f
Cselb sel_b 0 5f

* ---------------------------------------------------------------- trim at code 0
Vtrim tz  0   0
Rtp4  tz  tp4 1k
Rtp3  tz  tp3 1k
Rtp2  tz  tp2 1k
Rtp1  tz  tp1 1k
Rtp0  tz  tp0 1k

* ---------------------------------------------------------------- sub-ADC
Xcmphi vdd 0 vout th_hi strobe hi hib comparator
Xcmplo vdd 0 th_lo vout strobe lo lob comparator

.save v(vout) v(vcm) v(clk)
.control
set num_threads=1
tran 10n 4.85e-05 0 5n
wrdata mdac_wave.txt v(vout) v(vcm)
.endc
.end
