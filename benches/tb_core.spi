* ============================================================================
* tb_core.spi  residue-amplifier testbench around the MDAC core
* ============================================================================
*
* Included by the mdac and settle decks.  The including deck supplies vin,
* the clock clk, the phase selects sel_s, sel_f, sel_a and sel_b, the
* comparator outputs hi, hib, lo, lob and the trim pins tp4 to tp0.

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

* ---------------------------------------------------------------- blocks
Xbias  vdd 0 ib_amp ib_trim bias
Xlad   vdd 0 vrefh vrefl vcm tp0 tp1 tp2 tp3 tp4 th_hi th_lo vtp vtn vcmf ladder
Xcore  vdd 0 vin vcm vcmf vout vout c1b c2b vtp vtn ib_amp ib_trim
+ az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b
+ c2o c2o_b c2v c2v_b c2x c2x_b mdac_core
Xsdac  vdd 0 vrefh vcm vrefl hi hib lo lob pa pa_b pb pb_b c1b c2b subdac
Xclkb  clk 0 0 vdd vdd clkin sky130_fd_sc_hd__buf_2
Xphase vdd 0 clkin sel_s sel_f sel_a sel_b az az_b smp smp_b fbk fbk_b
+ c1o c1o_b c1v c1v_b c1x c1x_b c2o c2o_b c2v c2v_b c2x c2x_b pa pa_b pb pb_b
+ strobe clockgen

Cwout vout  0 60f
