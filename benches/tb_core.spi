* ============================================================================
* tb_core.spi  residue-amplifier testbench around the MDAC core
* ============================================================================
*
* Included by the mdac, settle and power decks.  The including deck supplies
* vin, clk, sel_s, sel_f, sel_a, sel_b and the comparator outputs hi, lo.

.include ../cells/mdac_core.sp

* ---------------------------------------------------------------- supply and references
Vsup  sup   0     {vdd}
Rsup  sup   vdd   1
Vrh   rh    0     1.3
Rrh   rh    vrefh 100
Crh   vrefh 0     100p
Vcmr  cm    0     0.8
Rcmr  cm    vcm   100
Ccmr  vcm   0     100p
Vrl   rl    0     0.3
Rrl   rl    vrefl 100
Crl   vrefl 0     100p

* ---------------------------------------------------------------- trim at code 0
Vtrim tz    0     0
Rtrim tz    tlow  1k

* ---------------------------------------------------------------- blocks
Xbias  vdd 0 ib_amp ib_trim bias
Xlad   vdd 0 vrefh vrefl vcm tlow tlow tlow tlow tlow th_hi th_lo vtp vtn vcmf ladder
Xcore  vdd 0 vin vcm vcmf vout vout c1b c2b vtp vtn ib_amp ib_trim
+ az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b
+ c2o c2o_b c2v c2v_b c2x c2x_b mdac_core
Xsdac  vdd 0 vrefh vcm vrefl hi hib lo lob pa pa_b pb pb_b c1b c2b subdac
Xclkb  clk 0 0 vdd vdd clkin sky130_fd_sc_hd__buf_2
Xphase vdd 0 clkin sel_s sel_f sel_a sel_b az az_b smp smp_b fbk fbk_b
+ c1o c1o_b c1v c1v_b c1x c1x_b c2o c2o_b c2v c2v_b c2x c2x_b pa pa_b pb pb_b
+ strobe clockgen

* ---------------------------------------------------------------- clock and phase selects
* Phases S F A B repeat every 4 us; selects follow each rising edge by 5 ns,
* as the sequencer's do through d_cosim.
Vclk  clks  0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk  clks  clk 50
Vsels ss    0 pulse(0 {vdd} 0.505u 1n 1n 0.999u 4u)
Rsels ss    sel_s 100
Vself sf    0 pulse(0 {vdd} 1.505u 1n 1n 0.999u 4u)
Rself sf    sel_f 100
Vsela sa    0 pulse(0 {vdd} 2.505u 1n 1n 0.999u 4u)
Rsela sa    sel_a 100
Vselb sb    0 pulse(0 {vdd} 3.505u 1n 1n 0.999u 4u)
Rselb sb    sel_b 100
Csels sel_s 0 5f
Cself sel_f 0 5f
Csela sel_a 0 5f
Cselb sel_b 0 5f
Cwout vout  0 60f
