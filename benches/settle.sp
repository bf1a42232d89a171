settle residue step settling in the amplify phase
* ============================================================================
* settle.sp  0.5 V residue step in the amplify phase
* ============================================================================
*
* vin at Vcm gives a zero residue after the flip.  The sub-DAC level is forced
* to +0.5 V in the first A phase and to -0.5 V in the second, so the residue
* steps by 0.5 V down and then up.  settle_post.py reads the waveform.

.include $ROOT/benches/tb_core.spi
.options reltol=2e-5 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------- input at Vcm
Vin   ins 0 0.8
Rin   ins vin 100
Cin   vin 0 10p

* ---------------------------------------------------------------- forced decisions
* hi during the first A phase (2.5 to 3.5 us), lo during the second (6.5 to 7.5 us);
* both change inside the gap, before the sub-DAC gates open
Vhi   hs  0 pwl(0 0 2.503u 0 2.504u {vdd} 3.503u {vdd} 3.504u 0)
Rhi   hs  hi 100
Vhib  hbs 0 pwl(0 {vdd} 2.503u {vdd} 2.504u 0 3.503u 0 3.504u {vdd})
Rhib  hbs hib 100
Vlo   ls  0 pwl(0 0 6.503u 0 6.504u {vdd} 7.503u {vdd} 7.504u 0)
Rlo   ls  lo 100
Vlob  lbs 0 pwl(0 {vdd} 6.503u {vdd} 6.504u 0 7.503u 0 7.504u {vdd})
Rlob  lbs lob 100

* ---------------------------------------------------------------- comparator load
Xcmphi vdd 0 vout th_hi strobe qh qhb comparator
Xcmplo vdd 0 th_lo vout strobe ql qlb comparator

.save v(vout) v(vcm)
.control
set num_threads=1
tran 1n 8.5u 0 2n
wrdata settle_wave.txt v(vout) v(vcm)
.endc
.end
