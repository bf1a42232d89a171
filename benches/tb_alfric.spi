* ============================================================================
* tb_alfric.spi  converter testbench: references, clock, pins
* ============================================================================
*
* Included by the power deck and by the Python session of the trim and dc
* benches.  The including deck defines alfric_seq_cosim and .param vdd.

.include ../cells/mdac_core.sp
.include ../cells/alfric_logic.sp
.include ../cells/alfric.sp

* ---------------------------------------------------------------- supply and references
Vsup  sup   0     {vdd}
Rsup  sup   vdd   1
Vrh   rh    0     1.3
Rrh   rh    vrefh 100
Crh   vrefh 0     100p
Vcm   cm    0     0.8
Rcm   cm    vcm   100
Ccm   vcm   0     100p
Vrl   rl    0     0.3
Rrl   rl    vrefl 100
Crl   vrefl 0     100p

* ---------------------------------------------------------------- input
* 100 Ohm and 10 pF, as from an on-chip driver
Vin   ins   0     0.8
Rin   ins   vin   100
Cin   vin   0     10p

* ---------------------------------------------------------------- clock, reset, trim
* rising edges at 0.5 us plus whole periods; reset released at 0.6 us
Vclk  clks  0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk  clks  clk 50
Vrst  rsts  0 pwl(0 0 0.6u 0 0.601u {vdd})
Rrst  rsts  rst_n 50
Vt4   ts4   0 0
Rt4   ts4   trim4 1k
Vt3   ts3   0 0
Rt3   ts3   trim3 1k
Vt2   ts2   0 0
Rt2   ts2   trim2 1k
Vt1   ts1   0 0
Rt1   ts1   trim1 1k
Vt0   ts0   0 0
Rt0   ts0   trim0 1k

* ---------------------------------------------------------------- converter
Xadc vdd 0 vin vrefh vcm vrefl clk rst_n trim4 trim3 trim2 trim1 trim0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid alfric
Ccode7 code7 0 5f
Ccode6 code6 0 5f
Ccode5 code5 0 5f
Ccode4 code4 0 5f
Ccode3 code3 0 5f
Ccode2 code2 0 5f
Ccode1 code1 0 5f
Ccode0 code0 0 5f
Cvalid valid 0 5f
