* sa_comparator: gated StrongARM latch with SR hold

.subckt sa_comparator INP INN CLK EN OUT VDD VSS

* clock gate, CK = CLK and EN
XGP1 CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XGP2 CKB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XGN1 CKB CLK GM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN2 GM EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGIP CK CKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the tail and four reset gates
XGIN CK CKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* tail
XMT TAIL CK VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ weak on purpose, so the pair integrates at high gm/ID before the latch engages

* input pair
XM1 XP INP TAIL VSS sg13_lv_nmos w=256u l=1u ng=64 $ sigma(delvto) 0.24 mV a side, 0.34 mV for the pair
XM2 XN INN TAIL VSS sg13_lv_nmos w=256u l=1u ng=64 $ same as XM1

* regenerative latch
XM3 OP ON XP VSS sg13_lv_nmos w=32u l=1u ng=16 $ 32 um2, so its offset referred to the input stays small
XM4 ON OP XN VSS sg13_lv_nmos w=32u l=1u ng=16
XM5 OP ON VDD VDD sg13_lv_pmos w=8u l=1u ng=4 $ 8 um2, engages last
XM6 ON OP VDD VDD sg13_lv_pmos w=8u l=1u ng=4

* reset while CK is low
XR1 OP CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2 ON CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR3 XP CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XR4 XN CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* isolate the latch nodes from the SR latch
* Each NAND's input capacitance depends on the stored state, which loaded OP and
* ON unequally and gave the comparator a memory larger than 5 mV. Two equal
* inverter stages keep the latch nodes' load the same in both states.
XIP1 OPB OP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum load on OP
XIN1 OPB OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP2 ONB ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum load on ON
XIN2 ONB ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP3 SN OPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN3 SN OPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP4 RN ONB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN4 RN ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* NAND SR latch, SN low (INP above INN) sets Q
XSP1 Q SN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSP2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSN1 Q SN SQ VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSN2 SQ QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSP3 QB RN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSP4 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSN3 QB RN SQB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSN4 SQB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output buffer, with a matching load on QB
XBP1 QN Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBN1 QN Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP2 OUT QN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XBN2 OUT QN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDP1 QBN QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDN1 QBN QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire loads
XWCK CK VSS cparasitic c=10f
XWXP XP VSS cparasitic c=3f
XWXN XN VSS cparasitic c=3f
XWOP OP VSS cparasitic c=3f
XWON ON VSS cparasitic c=3f
XWT TAIL VSS cparasitic c=3f
.ends sa_comparator
