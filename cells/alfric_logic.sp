* =============================================================================
* alfric_logic.sp  Sequencer in d_cosim with standard-cell buffers
* =============================================================================

.subckt alfric_logic vdd vss clk rst_n hi lo sel_s sel_f sel_a sel_b
+ code7 code6 code5 code4 code3 code2 code1 code0 valid

* -----------------------------------------------------------------------------
* Input buffers
* -----------------------------------------------------------------------------

Xbuf_clk   clk   vss vss vdd vdd clk_buf   sky130_fd_sc_hd__buf_1
Xbuf_rst_n rst_n vss vss vdd vdd rst_n_buf sky130_fd_sc_hd__buf_1
Xbuf_hi    hi    vss vss vdd vdd hi_buf    sky130_fd_sc_hd__buf_1
Xbuf_lo    lo    vss vss vdd vdd lo_buf    sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* Sequencer
* -----------------------------------------------------------------------------

* The buffer outputs swing rail to rail with sub-ns edges, so one threshold
* at mid-supply is used. A window would pass X, which Verilator ignores.
Abridge_in [clk_buf rst_n_buf hi_buf lo_buf] [clk_d rst_n_d hi_d lo_d] alfric_logic_in

* alfric_seq_cosim is defined by the including deck, because the library
* path depends on the run folder. Its 0.5 ns delay is a kit flip-flop's
* clock-to-output; the clock generator retimes the selects in its own gap.
Acosim [lo_d hi_d rst_n_d clk_d]
+ [valid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  sel_b_d sel_a_d sel_f_d sel_s_d] alfric_seq_cosim

Abridge_out
+ [sel_s_d sel_f_d sel_a_d sel_b_d valid_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [sel_s_a sel_f_a sel_a_a sel_b_a valid_a
+  code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a] alfric_logic_out

.model alfric_logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model alfric_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------

Xbuf_sel_s sel_s_a vss vss vdd vdd sel_s sky130_fd_sc_hd__buf_2
Xbuf_sel_f sel_f_a vss vss vdd vdd sel_f sky130_fd_sc_hd__buf_2
Xbuf_sel_a sel_a_a vss vss vdd vdd sel_a sky130_fd_sc_hd__buf_2
Xbuf_sel_b sel_b_a vss vss vdd vdd sel_b sky130_fd_sc_hd__buf_2
Xbuf_valid valid_a vss vss vdd vdd valid sky130_fd_sc_hd__buf_1
Xbuf_code7 code7_a vss vss vdd vdd code7 sky130_fd_sc_hd__buf_1
Xbuf_code6 code6_a vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
Xbuf_code5 code5_a vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
Xbuf_code4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
Xbuf_code3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
Xbuf_code2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
Xbuf_code1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
Xbuf_code0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1

* Output straps from the buffers to the block edge, about 20 um of met1 each
Cw_sel_s sel_s vss 3f
Cw_sel_f sel_f vss 3f
Cw_sel_a sel_a vss 3f
Cw_sel_b sel_b vss 3f
Cw_valid valid vss 3f
Cw_code7 code7 vss 3f
Cw_code6 code6 vss 3f
Cw_code5 code5 vss 3f
Cw_code4 code4 vss 3f
Cw_code3 code3 vss 3f
Cw_code2 code2 vss 3f
Cw_code1 code1 vss 3f
Cw_code0 code0 vss 3f

.ends alfric_logic
