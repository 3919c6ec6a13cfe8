* Calibration search, co-simulated in Icarus

* The compiled search is build/rtl/sar_cal.vvp (make rtl). signoff replaces
* $ROOT with the project's root when it reads this file.
.subckt sar_cal_cosim CLK RST_N TRACK DEC DONE CAL_FAIL HOLD EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5

* sample the pins at half the supply
* in_low equals in_high, so an edge never passes through an unknown level
* that Icarus would count as a second clock edge.
ain [TRACK DEC RST_N CLK] [track_d dec_d rst_n_d clk_d] sar_pin_in
.model sar_pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* search in Icarus, one input and one output vector, MSB first
asearch [track_d dec_d rst_n_d clk_d]
+ [fail_d hold_d done_d en_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ sar_search
.model sar_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]
+ delay=100p

* drive the pins at CMOS levels
aout [fail_d hold_d done_d en_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [CAL_FAIL HOLD DONE EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] sar_pin_out
.model sar_pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends sar_cal_cosim
