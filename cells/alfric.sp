* ============================================================================
* alfric.sp  ALFRIC 8-bit algorithmic ADC macro, top level
* ============================================================================
*
* The including deck defines the model alfric_seq_cosim (the sequencer library
* path depends on the run folder) and includes mdac_core.sp and alfric_logic.sp.
*
.subckt alfric vdd vss vin vrefh vcm vrefl clk rst_n trim4 trim3 trim2 trim1 trim0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid

* ---------------------------------------------------------------- bias and references
Xbias  vdd vss ib_amp ib_trim bias
Xlad   vdd vss vrefh vrefl vcm t0 t1 t2 t3 t4 th_hi th_lo vtp vtn vcmf ladder

* ---------------------------------------------------------------- residue amplifier
* out and vfb are joined here; the loop bench opens them
Xcore  vdd vss vin vcm vcmf vout vout c1b c2b vtp vtn ib_amp ib_trim
+ az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b
+ c2o c2o_b c2v c2v_b c2x c2x_b mdac_core
Xsdac  vdd vss vrefh vcm vrefl hi hib lo lob pa pa_b pb pb_b c1b c2b subdac

* ---------------------------------------------------------------- sub-ADC
Xcmphi vdd vss vout th_hi strobe hi hib comparator
Xcmplo vdd vss th_lo vout strobe lo lob comparator

* ---------------------------------------------------------------- phases
Xclkbuf clk vss vss vdd vdd clkin sky130_fd_sc_hd__buf_2
Xphase vdd vss clkin sel_s sel_f sel_a sel_b az az_b smp smp_b fbk fbk_b
+ c1o c1o_b c1v c1v_b c1x c1x_b c2o c2o_b c2v c2v_b c2x c2x_b pa pa_b pb pb_b
+ strobe clockgen

* ---------------------------------------------------------------- sequencer
Xseq   vdd vss clk rst_n hi lo sel_s sel_f sel_a sel_b
+ code7 code6 code5 code4 code3 code2 code1 code0 valid alfric_logic

* ---------------------------------------------------------------- trim pins
Xtbuf4 trim4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
Xtbuf3 trim3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
Xtbuf2 trim2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
Xtbuf1 trim1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
Xtbuf0 trim0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- estimated wires
Cwvout vout   vss 60f
Cwthh  th_hi  vss 10f
Cwthl  th_lo  vss 10f
Cwstb  strobe vss 15f
.ends alfric
