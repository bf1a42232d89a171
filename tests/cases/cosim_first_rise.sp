sequencer library in d_cosim, first rise of each select

* =============================================================================
* cosim_first_rise.sp  Selects of the first conversion, logic only
* =============================================================================
*
* Run by tests/test_cosim_shim.py, which puts the library path in place of
* LIBRARY and the output file in place of OUTPUT. Reset is released at 0.6 us,
* so sel_s is high from the first edge at 0.5 us to 3.5 us, sel_f from 3.5 to
* 4.5 us and sel_a from 4.5 to 5.5 us.

Vclk clk   0 pulse(0 1.8 0.5u 1n 1n 0.5u 1u)
Vrst rst_n 0 pwl(0 0 0.6u 0 0.601u 1.8)
Vhi  hi    0 0
Vlo  lo    0 0
Ain  [lo hi rst_n clk] [lo_d hi_d rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9
Aseq [lo_d hi_d rst_n_d clk_d]
+ [valid_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d sel_b_d sel_a_d sel_f_d sel_s_d] sequencer
.model sequencer d_cosim simulation="LIBRARY" delay=5n
Aout [valid_d sel_a_d sel_f_d sel_s_d] [valid sel_a sel_f sel_s] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5
Rvalid valid 0 1k
Rsel_a sel_a 0 1k
Rsel_f sel_f 0 1k
Rsel_s sel_s 0 1k

.control
set num_threads=1
tran 10n 14u
wrdata OUTPUT v(sel_s) v(sel_f) v(sel_a) v(valid)
.endc
.end
