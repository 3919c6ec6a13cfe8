* bias_dac: reference mirror, 6-bit trim DAC, VB1 and VB2

.subckt bias_dac IREF REF VB1 VB2 B0 B1 B2 B3 B4 B5 BN0 BN1 BN2 BN3 BN4 BN5 HOLD VSENSE VDD VSS

* reference input and its 1:1 copy to REF
XMN0 N0 IREF VSS VSS sg13_lv_nmos w=24u l=4u ng=12 $ VGS near 0.6 V at 150 uA, sigma(MNa/MN0) about 0.3%
XMNA NA IREF VSS VSS sg13_lv_nmos w=24u l=4u ng=12 $ same as MN0
* Both mirror drains are held at VB2 - VGS(M2 density), near 0.35 V, because REF moves
* from 0.68 to 0.92 V over the corners and MNa alone would then read 4 to 7% high.
XMC0 IREF VB2 N0 VSS sg13_lv_nmos w=36u l=1u ng=12 $ long, so REF's swing barely moves N0
XMCA REF VB2 NA VSS sg13_lv_nmos w=36u l=1u ng=12 $ same as MC0

* VB2 feed, from IREF alone
* VB2 gates the DAC feed's cascode below, so it must not come from the DAC
* feed's own PMOS diode: that loop would have a zero-current state.
XMNV PV IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 $ one finger of MN0, IREF/12
XMPV PV PV VDD VDD sg13_lv_pmos w=52u l=1u ng=26 $ l=1u for a lower VSDsat than the DAC's l=2u units
XPV VB2 PV VDD VDD sg13_lv_pmos w=104u l=1u ng=52 $ 25 uA, VSD only 0.15 V at ss and 1.08 V

* VB2 generator: 25 uA into one M2 unit over an rppd resistor
* V(S2) = VB2 - VGS(M2) equals the drop on RS2 because the diode runs at M2's
* density with its source lifted like M2's.
XMD2 VB2 VB2 SD VSS sg13_lv_nmos w=2u l=0.35u ng=1 $ M2 unit
XRS2 SD VSS VSS rppd w=1u l=52u b=0 $ about 14 kohm, 0.35 V at 25 uA

* DAC feed, 12.5 uA
XMNB NB IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 $ one finger of MN0, IREF/12
XMCN PG VB2 NB VSS sg13_lv_nmos w=3u l=1u ng=1 $ one finger of MC0, so NB sits at N0 and not at PG

* PMOS reference diode with a low-voltage cascode
XMPR PRD PG VDD VDD sg13_lv_pmos w=52u l=2u ng=26 $ 26 units, near weak inversion for a low VSDsat
XMPRC PG VCP PRD VDD sg13_lv_pmos w=40u l=0.3u ng=4 $ weak inversion, VSDsat 0.10 to 0.14 V

* cascode gate: one VSG of MPRC and one resistor drop below VDD
* Every mirror device then sees the drop on RC as its VSD, 0.17 to 0.21 V
* against 0.12 to 0.16 V of VSDsat, at any VDD. MPC's bulk is on VDD like MPRC's.
XMNP VCP IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 $ one finger of MN0, IREF/12
XRC VDD PCS VSS rppd w=1u l=57u $ about 15 kohm, 0.19 V at 12.5 uA
XMPC VCP VCP PCS VDD sg13_lv_pmos w=40u l=0.3u ng=4 $ same as MPRC

* base current, 128 units, always to XC
XPB0 XC PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16 $ 16 units a device
XPB1 XC PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16
XPB2 XC PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16
XPB3 XC PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16
XPB4 XC PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16
XPB5 XC PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16
XPB6 XC PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16
XPB7 XC PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16

* binary units, one fingered instance a bit
* Unit finger w=2u l=2u at 0.48 uA (LSB 0.65% of MB's current), sigma about 2.5%
* a finger. The kit draws threshold mismatch by instance area, so a bit of 2^k
* fingers gets the same sigma as 2^k separate units, and the length draw is
* 0.1% at l=2u. One instance a bit keeps the start-up transient short.
XU0 D0 PG VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XU1 D1 PG VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XU2 D2 PG VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XU3 D3 PG VDD VDD sg13_lv_pmos w=16u l=2u ng=8
XU4 D4 PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16
XU5 D5 PG VDD VDD sg13_lv_pmos w=64u l=2u ng=32

* steering switches: BNk low sends bit k to XC, Bk low dumps it to VSS
* Widths follow the bit weight so every bit node sits at the same voltage.
XS0 XC BN0 D0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
XD0 VSS B0 D0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS1 XC BN1 D1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD1 VSS B1 D1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS2 XC BN2 D2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD2 VSS B2 D2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XS3 XC BN3 D3 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XD3 VSS B3 D3 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS4 XC BN4 D4 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XD4 VSS B4 D4 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XS5 XC BN5 D5 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XD5 VSS B5 D5 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* output cascode
XMPX X VCP XC VDD sg13_lv_pmos w=260u l=0.3u ng=26 $ 6.5 MPRCs, at MPRC's density near code 32

* level shift: X sits about 0.2 V above VB1
* It lets MCB run saturated like M2, so MB's drain follows S2 over temperature.
* Its sink is small because its drain is VB1, 0.33 V at ff and 85 C, where it
* leaves saturation. CLS damps the loop that RLS opens to CB1 in the core.
XMNS VB1 IREF VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ about 3 uA, a quarter finger of MN0
XRLS X VB1 VSS rppd w=0.5u l=150u $ about 77 kohm
XCLS X VB1 cap_cmim w=11.5u l=11.5u $ 0.2 pF, damping factor near 1 with CB1's 2 pF

* MB, the VB1 diode: 5 separate M1 units, cascoded to M1's drain voltage
* MCB runs at M2's density with its gate on VB2, so V(MBD) = VB2 - VGS(M2) = V(S2)
* and MB sees M1's VDS within 10 mV at every corner and temperature. RSB lifts
* MB's source like Ls lifts M1's.
XMB1 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMB2 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMB3 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMB4 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMB5 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMCB X VB2 MBD VSS sg13_lv_nmos w=6u l=0.35u ng=3 $ 3 fingers of the M2 unit, M2's density at 75 uA
XRSB MBS VSS VSS rppd w=2u l=0.5u $ about 100 ohm, the drop of Ls with the replica's current on it

* sense supply for Rrep and Rref, off while HOLD is high
* Both resistors hang from this one node, so its drop cancels in the
* comparison and only lowers REP and REF by a few millivolts.
XPH VSENSE HOLD VDD VDD sg13_lv_pmos w=160u l=0.13u ng=32 $ about 15 ohm, 5 mV at 0.3 mA

* estimated wire loads
XWPG PG VSS cparasitic c=60f
XWPV PV VSS cparasitic c=30f
XWPRD PRD VSS cparasitic c=10f
XWVCP VCP VSS cparasitic c=30f
XWXC XC VSS cparasitic c=40f
XWX X VSS cparasitic c=40f
XWN0 N0 VSS cparasitic c=10f
XWNA NA VSS cparasitic c=10f
XWNB NB VSS cparasitic c=5f
XWD0 D0 VSS cparasitic c=5f
XWD1 D1 VSS cparasitic c=5f
XWD2 D2 VSS cparasitic c=5f
XWD3 D3 VSS cparasitic c=8f
XWD4 D4 VSS cparasitic c=10f
XWD5 D5 VSS cparasitic c=15f
XWSD SD VSS cparasitic c=5f
XWMBD MBD VSS cparasitic c=5f
XWVS VSENSE VSS cparasitic c=20f
.ends bias_dac
