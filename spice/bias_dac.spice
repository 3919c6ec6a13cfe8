* bias_dac: reference mirror, 6-bit trim DAC, VB1 and VB2

.subckt bias_dac IREF REF VB1 VB2 B0 B1 B2 B3 B4 B5 BN0 BN1 BN2 BN3 BN4 BN5 HOLD VSENSE VDD VSS

* reference input and its 1:1 copy to REF
XMN0 N0 IREF VSS VSS sg13_lv_nmos w=24u l=4u ng=12 $ VGS near 0.6 V at 150 uA, sigma(MNa/MN0) about 0.3%
XMNA NA IREF VSS VSS sg13_lv_nmos w=24u l=4u ng=12 $ same as MN0
* Both mirror drains are held at VB2 - VGS(M2 density), near 0.35 V, because REF moves
* from 0.68 to 0.92 V over the corners and MNa alone would then read 4 to 7% high.
XMC0 IREF VB2 N0 VSS sg13_lv_nmos w=36u l=1u ng=12 $ long, so REF's swing barely moves N0
XMCA REF VB2 NA VSS sg13_lv_nmos w=36u l=1u ng=12 $ same as MC0

* DAC and VB2 feed, 12.5 uA
* Left without a cascode on purpose: a VB2-gated cascode here would close a
* self-biased loop with a zero-current state.
XMNB PG IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 $ one finger of MN0, IREF/12

* PMOS reference diode
XMPR PG PG VDD VDD sg13_lv_pmos w=52u l=2u ng=26 $ 26 units, near weak inversion for a low VSDsat

* base current, 110 units, always to VB1
* The core's current moves about 0.86 times as far as MB's, because S2 drops
* as the stack's current rises, so the DAC spans -22.5% to +21.8% of its own
* current to give the core its +/-18%.
XPB0 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11 $ 11 units a device
XPB1 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11
XPB2 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11
XPB3 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11
XPB4 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11
XPB5 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11
XPB6 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11
XPB7 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11
XPB8 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11
XPB9 VB1 PG VDD VDD sg13_lv_pmos w=22u l=2u ng=11

* binary units, one fingered instance a bit
* Unit finger w=2u l=2u at 0.57 uA (LSB 0.7% of MB's current), sigma about 2.5%
* a finger. The kit draws threshold mismatch by instance area, so a bit of 2^k
* fingers gets the same sigma as 2^k separate units, and the length draw is
* 0.1% at l=2u. One instance a bit keeps the start-up transient short.
XU0 D0 PG VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XU1 D1 PG VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XU2 D2 PG VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XU3 D3 PG VDD VDD sg13_lv_pmos w=16u l=2u ng=8
XU4 D4 PG VDD VDD sg13_lv_pmos w=32u l=2u ng=16
XU5 D5 PG VDD VDD sg13_lv_pmos w=64u l=2u ng=32

* steering switches: BNk low sends bit k to VB1, Bk low dumps it to VSS
* Widths follow the bit weight so every bit node sits at the same voltage.
XS0 VB1 BN0 D0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ unit switch
XD0 VSS B0 D0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS1 VB1 BN1 D1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD1 VSS B1 D1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS2 VB1 BN2 D2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD2 VSS B2 D2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XS3 VB1 BN3 D3 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XD3 VSS B3 D3 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS4 VB1 BN4 D4 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XD4 VSS B4 D4 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XS5 VB1 BN5 D5 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XD5 VSS B5 D5 VDD sg13_lv_pmos w=16u l=0.13u ng=8

* MB, the VB1 diode: 5 separate M1 units, cascoded to M1's drain voltage
* M1 runs at 0.31 to 0.35 V of VDS and MB as a plain diode at 0.6 V, which
* made the untrimmed core current spread from -9% to +5% over the corners.
* MCB pulls MB's drain down near M1's drain voltage and RSB lifts its source
* like Ls lifts M1's. VB1 is only 30 to 180 mV above V(S2), so MCB is a
* triode drop at tt and the fast corners and a cascode only at ss_cold.
XMB1 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMB2 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMB3 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMB4 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMB5 MBD VB1 MBS VSS sg13_lv_nmos w=2u l=0.3u ng=1 $ M1 unit
XMCB VB1 VB2 MBD VSS sg13_lv_nmos w=6u l=0.35u ng=3 $ 3 fingers of the M2 unit, M2's density at 75 uA
XRSB MBS VSS VSS rppd w=2u l=0.5u $ about 100 ohm, the drop of Ls with the replica's current on it

* VB2 generator: 25 uA into one M2 unit over an rppd resistor
* V(S2) = VB2 - VGS(M2) equals the drop on RS2 because the diode runs at M2's
* density with its source lifted like M2's.
XPV VB2 PG VDD VDD sg13_lv_pmos w=104u l=2u ng=52 $ 52 units, 25 uA
XMD2 VB2 VB2 SD VSS sg13_lv_nmos w=2u l=0.35u ng=1 $ M2 unit
XRS2 SD VSS VSS rppd w=1u l=52u b=0 $ about 14 kohm, 0.35 V at 25 uA

* sense supply for Rrep and Rref, off while HOLD is high
* Both resistors hang from this one node, so its drop cancels in the
* comparison and only lowers REP and REF by a few millivolts.
XPH VSENSE HOLD VDD VDD sg13_lv_pmos w=160u l=0.13u ng=32 $ about 15 ohm, 5 mV at 0.3 mA

* estimated wire loads
XWPG PG VSS cparasitic c=60f
XWN0 N0 VSS cparasitic c=10f
XWNA NA VSS cparasitic c=10f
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
