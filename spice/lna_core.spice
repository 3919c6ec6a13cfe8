* lorikeet-rx LNA core

.subckt lna_core RFIN PADG G1 S1 D1 S2 D2 RFOUT VB1 VB2 REP REF VDDRF VDD VSS

* input network
* C0 5 pF: DC block, 13 ohm at 2.44 GHz, taken up by Lg
xc0 RFIN PADG cap_cmim w=57.7u l=57.7u
* C1 40 fF: the pad-side trim, kept small. On the extracted core each 40 fF
* of C1 costs about 0.02 dB of NF at the same S11, and PADG's own 36 fF of
* wiring already does most of its work.
xc1 PADG VSS cap_cmim w=5.2u l=5.2u
* C2 75 fF: the on-core trim of the match, at no cost in NF on the extracted core
xc2 G1 VSS cap_cmim w=7u l=7u
* RB1 33 kohm: the gate node is about 40 ohm in parallel, so RB1 is far above 20 times it
xrb1 VB1 G1 VSS rhigh w=0.5u l=10u

* M1, 100 units of w=2u l=0.3u at 15 uA each
* L=0.3u meets the replica's mismatch budget with the 2 um unit (M1 sizing
* table). Cgs 0.38 pF, Cgd 0.125 pF, whole gate 0.54 pF. rfmode=1 adds the gate
* resistance and substrate network that the RF noise and stability depend on
* and leaves the DC model unchanged. Junction areas come from the model (as=0).
xm1_00 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_01 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_02 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_03 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_04 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_05 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_06 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_07 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_08 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_09 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_10 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_11 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_12 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_13 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_14 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_15 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_16 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_17 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_18 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_19 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_20 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_21 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_22 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_23 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_24 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_25 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_26 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_27 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_28 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_29 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_30 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_31 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_32 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_33 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_34 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_35 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_36 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_37 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_38 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_39 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_40 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_41 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_42 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_43 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_44 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_45 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_46 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_47 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_48 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_49 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_50 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_51 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_52 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_53 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_54 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_55 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_56 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_57 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_58 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_59 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_60 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_61 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_62 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_63 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_64 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_65 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_66 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_67 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_68 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_69 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_70 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_71 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_72 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_73 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_74 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_75 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_76 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_77 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_78 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_79 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_80 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_81 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_82 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_83 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_84 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_85 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_86 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_87 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_88 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_89 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_90 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_91 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_92 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_93 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_94 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_95 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_96 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_97 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_98 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1
xm1_99 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1

* interstage coupling to M2
* C4 1.4 pF: several times M2's gate capacitance, so little of D1's swing is lost
xc4 D1 G2 cap_cmim w=30.5u l=30.5u
* RB2 about 20 kohm
xrb2 VB2 G2 VSS rhigh w=0.5u l=6u

* M2, 10 units of w=12u l=0.35u in six 2 um fingers, 150 uA each
* Fingered units keep the start-up transient short. M2r matches M2 only for
* its source voltage, where 2 mV of offset moves the replica current by 0.1%.
* The longer length gives M2r the output resistance that keeps S2r within a few mV of S2
xm2_0 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1
xm2_1 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1
xm2_2 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1
xm2_3 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1
xm2_4 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1
xm2_5 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1
xm2_6 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1
xm2_7 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1
xm2_8 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1
xm2_9 D2 G2 S2 VSS sg13_lv_nmos w=12u l=0.35u ng=6 rfmode=1

* C3 20 pF: RF ground at S2, four plates of 5 pF
xc3a S2 VSS cap_cmim w=57.7u l=57.7u
xc3b S2 VSS cap_cmim w=57.7u l=57.7u
xc3c S2 VSS cap_cmim w=57.7u l=57.7u
xc3d S2 VSS cap_cmim w=57.7u l=57.7u

* output tap: C5 and C6 1.1 pF each bring the 50 ohm load up to about 270 ohm at D2
* S22's minimum sits at 2.44 GHz at tt on the extracted core and moves from
* 2.35 GHz (ss_cold) to 2.56 GHz (ff_hot) over the corners.
xc5 D2 RFOUT cap_cmim w=27.03u l=27.03u
xc6 RFOUT VSS cap_cmim w=27.03u l=27.03u

* VDDRF decoupling, 42 pF: four 5 pF MIM plates and 22 pF of thin-oxide NMOS
* Its 1.6 ohm at 2.44 GHz must stay well below the bond wire's 15 ohm, so that
* the Ld tank current returns on the core and not through the package. With
* the bond wires it also sets a series resonance near 0.55 GHz, where the
* package's K falls below 1 unless the decoupling is 30 pF or more. Only four
* plates fit under Metal5's 60% density maximum (MIM's bottom plate is
* Metal5), so the NMOS (gate on VDDRF) sits under two of them.
xcdrf1 VDDRF VSS cap_cmim w=57.7u l=57.7u
xcdrf2 VDDRF VSS cap_cmim w=57.7u l=57.7u
xcdrf3 VDDRF VSS cap_cmim w=57.7u l=57.7u
xcdrf4 VDDRF VSS cap_cmim w=57.7u l=57.7u
* One device of twenty 36 um fingers under each plate. Extraction makes a
* device of every finger, and PSP evaluation of 440 small ones took 40% of
* the transients' CPU. 36 um is the widest finger whose middle stays within
* 20 um of the ties above and below it (LU.b). rfmode=1 adds the gate's and
* the channel's distributed resistance, 0.35 ohm at 2.44 GHz in all. Ten
* fingers a plate need l=2.45u, which gives 0.63 ohm and costs 0.2 dB of S21.
xmdec1 VSS VDDRF VSS VSS sg13_lv_nmos w=720u l=1.2u ng=20 rfmode=1
xmdec2 VSS VDDRF VSS VSS sg13_lv_nmos w=720u l=1.2u ng=20 rfmode=1

* bias bypass, 33 ohm at 2.44 GHz
xcb1 VB1 VSS cap_cmim w=36.5u l=36.5u
xcb2 VB2 VSS cap_cmim w=36.5u l=36.5u
* antenna protection: CB1's and CB2's top plates would charge M1r's and M2r's
* small gate areas beyond the kit's antenna ratio while TopMetal1 is etched.
* An off unit of M1 gives each bias net a drain junction. A dantenna diode
* does the same but stops Magic's resistance extraction of the core.
xmavb1 VB1 VSS VB1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xmavb2 VB2 VSS VB2 VSS sg13_lv_nmos w=2u l=0.3u ng=1

* replica stack, a tenth of M1 and M2
* M1r and M2r are units of M1 and M2, so each draw of length averages out.
* The replica carries DC alone, so its units leave out rfmode. Its DC model
* is the same, and rfmode's non-quasi-static channel ran away inside M1r at
* the comparator's firing in a mismatch draw at ss_hot (doc/failures.rst).
xm2r1 REP VB2 S2R VSS sg13_lv_nmos w=12u l=0.35u ng=6
* RDR 20 ohm, not ten times L1's 11.8 ohm: S2r sits 11 to 20 mV below S2
* because M2r's drain is 0.4 V lower than M2's, and RDR's smaller drop makes
* up for it, so M1r's drain meets D1 within a few millivolts.
xrdr S2R S2RD VSS rppd w=10u l=0.5u
* M1r's sources share S1 with M1. A resistor standing in for Ls's 4.6 ohm
* spread +/-10% with the poly corner and moved the calibrated current by 1%.
xm1r1 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm1r2 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm1r3 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm1r4 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm1r5 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm1r6 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm1r7 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm1r8 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm1r9 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm1r10 S2RD VB1 S1 VSS sg13_lv_nmos w=2u l=0.3u ng=1

* replica and reference sense resistors, two segments each, interdigitated in layout
* Rref 2.72 kohm drops the IREF copy by about 0.4 V. Rrep is longer by 50 nm a
* segment, 0.95% more, so that the held core current centres on 1.5 mA at tt:
* the search's crossing then sits half an LSB above 1.5 mA, less the 0.9% that
* the core gains when HOLD takes the replica's current off Ls.
xrref1 VDD REFM VSS rppd w=1u l=5u
xrref2 REFM REF VSS rppd w=1u l=5u
xrrep1 VDD REPM VSS rppd w=1u l=5.05u
xrrep2 REPM REP VSS rppd w=1u l=5.05u
* 1 pF filters, 2.7 ns against the resistors, to soak up comparator kickback
xcrep REP VSS cap_cmim w=25.8u l=25.8u
xcref REF VSS cap_cmim w=25.8u l=25.8u
.ends lna_core
