* lorikeet-rx top level

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* analog front end with its logic drivers, code bits as CMOS levels
* The package bench sets the four parameters. Every other bench keeps the
* defaults, which leave the coils whole and the pads out.
.subckt lorikeet_rx_afe VDD VDDRF VSS VSSLS RFIN RFOUT IREF CLK EN DEC
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD lg_wire=0 ls_wire=0 ls_scale=1 pad_c=0

* amplifier, replica and its sense resistors
* The core's VDD pin feeds only Rrep and Rref, so it takes the sense supply.
xcore RFIN PADG G1 S1 D1 S2 D2 RFOUT VB1 VB2 REP REF VDDRF VSENSE VSS lna_core

* off-core inductors
* Ls returns on its own ground pin, VSSLS, so the input loop closes on the
* source's ground and not through the impedance of VSS (doc/ground.rst)
xind PADG G1 S1 D1 S2 D2 VDDRF VSSLS inductors lg_wire={lg_wire} ls_wire={ls_wire}
+ ls_scale={ls_scale}

* pad and ESD capacitance of the bonded off-core connections, an estimate
* RFIN's pad and clamp return on VSSLS. On VSS they let the VSS bounce at the
* decoupling's 0.54 GHz resonance into the input, and K fell to 0.91.
cpad_rfin RFIN VSSLS {pad_c}
cpad_s1 S1 VSS {pad_c}
cpad_vssls VSSLS VSS {pad_c}

* bias and trim
xdac IREF REF VB1 VB2 B0 B1 B2 B3 B4 B5 BN0 BN1 BN2 BN3 BN4 BN5 HOLDB VSENSE VDD VSS bias_dac

* replica sense
xcmp REP REF CLKB ENB DEC VDD VSS sa_comparator

* code drivers, true and inverted phase
xbuf0 B0 CODE0 VDD VSS sg13g2_buf_2
xbuf1 B1 CODE1 VDD VSS sg13g2_buf_2
xbuf2 B2 CODE2 VDD VSS sg13g2_buf_2
xbuf3 B3 CODE3 VDD VSS sg13g2_buf_2
xbuf4 B4 CODE4 VDD VSS sg13g2_buf_2
xbuf5 B5 CODE5 VDD VSS sg13g2_buf_2
xinv0 BN0 CODE0 VDD VSS sg13g2_inv_2
xinv1 BN1 CODE1 VDD VSS sg13g2_inv_2
xinv2 BN2 CODE2 VDD VSS sg13g2_inv_2
xinv3 BN3 CODE3 VDD VSS sg13g2_inv_2
xinv4 BN4 CODE4 VDD VSS sg13g2_inv_2
xinv5 BN5 CODE5 VDD VSS sg13g2_inv_2

* comparator clock and enable
xbufclk CLKB CLK VDD VSS sg13g2_buf_2
xbufen ENB EN VDD VSS sg13g2_buf_2

* sense supply gate
xbufhold HOLDB HOLD VDD VSS sg13g2_buf_2

* estimated routing from the logic corner to the DAC and comparator
xwb0 B0 VSS cparasitic c=20f
xwb1 B1 VSS cparasitic c=20f
xwb2 B2 VSS cparasitic c=20f
xwb3 B3 VSS cparasitic c=20f
xwb4 B4 VSS cparasitic c=20f
xwb5 B5 VSS cparasitic c=20f
xwn0 BN0 VSS cparasitic c=20f
xwn1 BN1 VSS cparasitic c=20f
xwn2 BN2 VSS cparasitic c=20f
xwn3 BN3 VSS cparasitic c=20f
xwn4 BN4 VSS cparasitic c=20f
xwn5 BN5 VSS cparasitic c=20f
xwclk CLKB VSS cparasitic c=30f
xwen ENB VSS cparasitic c=30f
xwhold HOLDB VSS cparasitic c=30f
xwrep REP VSS cparasitic c=15f
xwref REF VSS cparasitic c=15f
xwvb1 VB1 VSS cparasitic c=40f
xwvb2 VB2 VSS cparasitic c=40f
.ends lorikeet_rx_afe

* the macro, with the search co-simulated
.subckt lorikeet_rx VDD VDDRF VSS VSSLS RFIN RFOUT IREF CLK RST_N TRACK DONE CAL_FAIL
xafe VDD VDDRF VSS VSSLS RFIN RFOUT IREF CLK EN DEC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD
+ lorikeet_rx_afe
xcal CLK RST_N TRACK DECL DONEL FAILL HOLD EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 sar_cal_cosim

* DEC's receiver, the logic's input cell, and its route
xbufdec DECL DEC VDD VSS sg13g2_buf_1
xwdec DEC VSS cparasitic c=20f
xbufdone DONE DONEL VDD VSS sg13g2_buf_2
xbuffail CAL_FAIL FAILL VDD VSS sg13g2_buf_2
.ends lorikeet_rx
