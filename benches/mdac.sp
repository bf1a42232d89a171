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
