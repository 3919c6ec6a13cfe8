Core layout
===========

The core (``lna_core``) is drawn by ``layout/lna_core.py``, which places the
kit's PCells through ``layout/pcells.py`` and draws the wiring with gdstk.
You build it with ``flock /tmp/lorikeet-pcells.lock make layout`` into
``build/gds/lna_core.gds``, and ``make layout-png`` redraws
``doc/lna_core_layout.png``. The core is 272.7 um x 260.5 um (71,038 um2).

Floorplan
---------

The nine 57.7 um plates sit in a 3 x 3 block at 61.5 um pitch, whose Metal5
bottom plates and the gaps between them form one ground sheet. C0 is the
block's south-east plate, so RFIN (its top plate) and PADG (a TopMetal1 tab
under it, with C1 beside it) are at the south edge. The four C3 plates (S2)
fill the block's north-east quarter, and the four decoupling plates (VDDRF)
the west column and the south row.

The signal path runs along the block's north edge from west to east. M1's
array sits on the north-west plate with C2 and RB1 beside its G1 collector,
and its S1 trunk and D1 collector face C4. M2's row follows C4, with its
gate connector on C4's bottom plate and its S2 band on TopMetal1 straight
down onto the C3 plates. D2 leaves on a TopMetal1 bar to C5, and C6 sits
under C5 in the east column, with RFOUT on the TopVia1 farm between C5's
bottom plate and C6's top plate. The east column also holds CB1, CB2, CREF
and CREP, whose bottom plates join the ground sheet, and Rref and Rrep east
of their rails. VB1 and VB2 cross the north edge on Metal4, and S2RD on
TopMetal2 above them.

Wiring of the RF nets
---------------------

Each M1 unit reaches its row's Metal2 buses (S1 below the diffusion, G1, VB1,
D1 and S2RD above it). Metal3 straps run over every other column (G1, D1 and
S1 in turn), so that no two straps of different nets are closer than 2.2 um.
The G1 straps end in a collector south of the rows and the D1 straps in one
north of them, both stacked from Metal3 to TopMetal1 over the array's width.
The D1 straps also carry TopMetal1 strips, joined in every row. The S1 buses
are doubled on Metal4 and run east to an S1 trunk outside the tie ring, which
holds the S1 pin.

Every finger of M2 has a gate contact at both ends of its poly, and both
gate bars are joined on Metal3 bands to a connector at the row's west end,
which meets C4's bottom plate on Metal5. Drains leave upward and sources
downward on Metal2 fingers to bands stacked up to TopMetal1 with their own
via arrays over the row's length.

The wiring gives these effective resistances (``python3
tools/net_resistance.py build/extracted/lna_core.spice`` on the netlist of
``signoff extract`` with a copy of ``signoff/lna_core.toml`` set to
``parasitics = "rc"``, extracted core, all device terminals of each end
tied):

========================== ======== =========
Path                       Ohms     Aim (ohm)
========================== ======== =========
G1 pin to M1's gates       1.08     1.5
C2 to M1's gates           1.28     1.5
C4 to M2's gates (g2)      1.25     1.5
S1 pin to M1's sources     0.63     1
D1 pin to M1's drains      0.60     1
C4 to M1's drains          0.74     1
S2 pin to M2's sources     0.33     1
C3 to M2's sources         0.31     1
D2 pin to M2's drains      0.39     1
C5 to M2's drains          0.49     1
C5 to C6                   0.16     1
RFOUT pin to C5 and C6     0.04     1
PADG pin to C0             0.09     1
RFIN pin to C0             0.00     1
VSS pin to any MIM plate   0.18     0.5
VSS pin to M1's ties       0.18     0.5
VSS pin to M2's ties       0.24     0.5
========================== ======== =========

The resistances were traded against the wiring capacitance, which detunes
the interstage and output tanks (``doc/failures.rst``). The extracted wiring
capacitance of the RF nets (capacitance-only extraction) is G1 122 fF, D1
159 fF, G2 82 fF, S1 115 fF, D2 84 fF and S2 134 fF.

Matching
--------

M1r's ten units sit two to a row in M1's array at columns whose centroid is
the array's own, which the script asserts, and every row ends in a dummy
unit with all terminals on the tie ring. M2's row is a dummy, the ten M2
units, M2r and a second dummy, so that M2r has a neighbour on both sides.
Rref and Rrep are interdigitated as Rref, Rrep, Rrep, Rref between two rppd
dummies. Only their heads carry metal, so both bodies see the same (none),
and REP and REF are sensed at the heads: each pin is on the Metal3 pad of the
sense head, and CREP and CREF join there.

Both resistors have the same wiring in series, because a difference of 10
ohm between them moves the calibrated current by 0.37%. Rref's segments are
joined at their bottom heads by a straight Metal2 bar, and Rrep's at their
top heads by a Metal2 loop of the same width (0.3 um) and centre-line length
(7.2 um), each with two Via1 cuts a head. Every free head (VDD at the top of
the outer Rref segment and the bottom of the inner Rrep segment, REF at a
top head, REP at a bottom head) leaves on the same Metal1 tongue and Metal3
pad. The two VDD pads are joined by one Metal3 path round the west dummy,
and the VDD pin is at its middle.

The replica's S2R and S2RD wiring drops 0.15 mA, and each ohm lowers M1r's
drain by 0.15 mV against the capacitance-only extraction. S2R therefore
fills the space under M2r on Metal2 and rises to RDR on a 4 um Metal4 riser.
S2RD leaves RDR on TopMetal2 (6 um and 8 um wide, 12 TopVia2 cuts at each
end) and comes down west of M1's array onto a 2.8 um trunk on Metal3 and
Metal4. Its row buses are 0.8 um wide, and each M1r drain reaches its bus
with four Via1 cuts.

Ground
------

VSS is the Metal5 sheet under the plate block, with its pin at the block's
centre. The bottom plates of C1, C2, C6, CB1, CB2, CREF and CREP and the
south sides of both tie rings (stacked Metal1 to Metal5) join the sheet, and
the sheet is cut only round C0 and its PADG tab. The sheet needs no slits
because outside the MIMs no part of it is wider than 30 um (Slt.c). The tie
rings carry Metal1 to Metal4 on their other sides, except where the bias and
S1 buses leave on Metal2.

Decoupling
----------

VDDRF has 42 pF: four 5 pF plates and two thin-oxide NMOS devices, one
under each of the two west plates. Each device has 20 fingers of w = 36 um
and l = 1.2 um, and the schematic gives it ``rfmode=1``, so the extracted
fingers carry the model's gate and channel resistance. Every gate is
contacted at both ends, on poly bars above and below the fingers, and both
bars run on Metal1 to Metal3 to a VDDRF strip in the west margin. The sources
and drains are joined by twelve Metal2 and Metal3 straps across the fingers,
which, like the ptap ties above and below the device, reach the ground sheet
in the gap east of the plate. Eight plates would need about 87,000 um2 for
Metal5 to stay under its maximum.

Magic extracts every finger as a device of its own, so the decoupling is
drawn as few long fingers. The extraction holds 240 MOS devices, 40 of them
decoupling, against 640 and 440 with the 88 units of five 2 um fingers that
were drawn before. The finger width is the largest that LU.b allows, since
the middle of a 36 um finger is 19.0 um from the ties. The finger length is
a trade against resistance. At the same gate area, the channel's share of
the resistance grows with the square of the length and the gate's share
with the square of the width. Ten fingers a plate need l = 2.45 um, which
gave 0.63 ohm (c) and 0.11 dB less S21 at tt than twenty fingers.

You measure the decoupling with ``make decap-ac``. The bench
(``benches/decap_ac.sp``) holds VDDRF of the extracted core at 1.2 V with
an AC drive, every other port on ground, and prints the port's series
capacitance and resistance at 0.55 and 2.44 GHz at tt. It runs once with
capacitance-only extraction (``signoff/offline/decap_ac.toml``) and once
with wire resistance (``signoff/offline/decap_ac_rc.toml``).

=========================== ========== ========= ========= ========== ==========
Decoupling                  Extraction C at 0.55 C at 2.44 R at 0.55  R at 2.44
                                       GHz (pF)  GHz (pF)  GHz (ohm)  GHz (ohm)
=========================== ========== ========= ========= ========== ==========
2 x 20 fingers, rfmode=1    c          42.10     40.27     0.361      0.345
2 x 20 fingers, rfmode=1    rc         42.02     38.99     0.501      0.465
88 units, no rfmode         c          42.96     42.96     0.005      0.005
88 units, no rfmode         rc         42.95     42.83     0.108      0.108
88 units, rfmode=1          c          48.10     47.08     0.188      0.182
=========================== ========== ========= ========= ========== ==========

The 88 units were simulated without ``rfmode``, which has neither gate nor
channel resistance, so their milliohms were the model's and not the
device's. The last row is the same layout with ``rfmode=1`` in the
schematic. At 2.44 GHz the decoupling's 0.47 ohm with wire resistance stays
30 times below the bond wire's 15 ohm, and its capacitance at 0.55 GHz stays
well above the 30 pF that the package's K needs.

Antennas
--------

CB1's and CB2's top plates would charge M1r's and M2r's gates beyond the
kit's ratio of 200. Each bias net therefore has an off NMOS unit (gate on
VSS, drain and source on the net) beside a tie ring, whose junctions protect
the gates; the schematic has both (``xmavb1``, ``xmavb2``). The kit's
dantenna diode gives the same protection, but Magic's resistance extraction
of the core stops with it.

The kit's antenna deck finds no item::

  klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc \
    -rd input=$PWD/build/gds/lna_core.gds -rd topcell=lna_core \
    -rd report=$PWD/build/antenna.lyrdb -rd threads=1 -rd run_mode=deep

Density
-------

The kit's density deck was run on the core alone with
``density.drc``, the same arguments as above and ``-rd density_sanity=false
-rd precheck_drc=false``. It reports these global densities, against the
kit's maxima. The minima (the .j and .c rules, TM2.c among them since S2RD
runs on TopMetal2, and AFil.g and GFil.g) are for the chip's fill and are not
met by a macro alone. Metal5 is within 0.8% of its maximum, so new Metal5
must be paid for elsewhere.

========== ========= =======
Layer      Density   Maximum
========== ========= =======
Activ      4.54%     55%
Metal1     1.83%     60%
Metal2     6.57%     60%
Metal3     7.68%     60%
Metal4     4.12%     60%
Metal5     59.19%    60%
TopMetal1  56.25%    70%
TopMetal2  2.51%     70%
========== ========= =======

No maximum and no slit rule (Slt.i) is reported.

Current density
---------------

The stack's 1.5 mA flows through D2, S2, D1 and S1, and the replica's
0.15 mA through REP, S2R and S2RD; REF and the two sense resistors carry the
reference's 0.15 mA and VDD both. VDDRF carries no DC on the core, because Ld
is off the core. The table gives the narrowest metal and the smallest via
array in series on each path, against half of the kit's limit at 105 C
(Metal1 0.5 mA/um, Metal2 to Metal5 1 mA/um, Via1 to Via4 0.2 mA a cut,
TopVia1 0.7 mA a cut, contact 0.15 mA). Widths are those drawn by the
script. Cut counts were taken from the GDS by counting the cuts of each level
inside the array's box with KLayout's Region (a script in the run folder,
not kept); per-unit cuts follow from the unit's drawing.

====== ======= ========================================== ================ ================================== =========================
Path   Current Narrowest metal                            Load             Smallest via array in series       Load
====== ======= ========================================== ================ ================================== =========================
D2     1.5 mA  Metal2 finger 0.29 um, 50 uA               0.17 mA/um       183 TopVia1 in the D2 band         8 uA a cut
S2     1.5 mA  Metal2 finger 0.29 um, 50 uA               0.17 mA/um       186 TopVia1 in the S2 band         8 uA a cut
D1     1.5 mA  Metal1 drain stub 0.23 um, 15 uA           0.07 mA/um       40 Via2 on the D1 straps           38 uA a cut
S1     1.5 mA  Metal2 and Metal4 row bus 0.5 um, 0.33 mA 0.33 mA/um       40 Via2 into the S1 trunk          38 uA a cut
REP    0.15 mA Metal2 0.5 um                              0.30 mA/um       10 Via2 at its rail, 10 at the head 15 uA a cut
S2R    0.15 mA Metal2 finger of M2r 0.29 um, 38 uA        0.13 mA/um       4 Via1 on each source strip of M2r 9 uA a cut
S2RD   0.15 mA Metal2 row bus 0.8 um, 30 uA               0.04 mA/um       12 TopVia2 at each end             13 uA a cut
REF    0.15 mA Metal1 head 0.96 um                        0.16 mA/um       10 Via1 and 10 Via2 at the head    15 uA a cut
REFM   0.15 mA Metal2 joint 0.3 um                        0.50 mA/um       2 Via1 at each head                75 uA a cut
REPM   0.15 mA Metal2 joint 0.3 um                        0.50 mA/um       2 Via1 at each head                75 uA a cut
VDD    0.30 mA Metal1 tongue 0.96 um, 0.15 mA             0.16 mA/um       10 Via1 and 10 Via2 at each pad    15 uA a cut
====== ======= ========================================== ================ ================================== =========================

Each unit of M1 has two Via1 cuts on each of its source and drain stubs
(7.5 uA a cut), and each M2 strip four (at most 12.5 uA a cut). The sense
heads' contact bars carry 0.15 mA at most, half of one contact's limit.

Checks
------

These were run on the final GDS: ``signoff run signoff/lna_core.toml -j 2``
(SIGNOFF PASS: DRC and LVS pass with an area of 71,038 um2, core_s21 is 13.68
to 16.05 dB over the five corners, least at ff_hot, on the capacitance-only
extraction, and the replica drain fault in
``tests/cases/layout_bug_replica_drain.patch`` fails LVS, so the fault check
passes), ``make layout-rules`` (every count 0), and the antenna and density
decks above.

RF figures
----------

``make rc-check`` (``doc/rc_check.rst``) runs ``sp`` and ``noise`` on the
extracted core with resistance and capacitance (rc) and with capacitance
only (c):

====== ========== ======== ======= ================ =======
Corner Extraction S21 (dB) NF (dB) Worst S11 (dB)   Least K
====== ========== ======== ======= ================ =======

Wire resistance costs 0.36 dB of S21 at both corners and 0.15 to 0.17 dB
of NF. The NF of the rc runs was read from the bench's noise table with
``rfmeas.noise_figure_db``, the function that ``benches/noise_post.py``
calls, because the post's sorting of contributors had not finished on the
rc table after 15 minutes.

=======
tt     rc         14.77    2.70    -14.0            1.96
tt     c          15.15    2.55    -13.4            1.76
ff_hot rc         13.29    3.31    -15.4            2.33
ff_hot c          13.67    3.14    -14.7            2.11
====== ========== ======== ======= ================ =======

Wire resistance costs 0.38 dB of S21 and 0.15 to 0.17 dB of NF at both
corners.
Every figure meets the specification's limit, but S21 sits about 2 dB below
the core drawn before this layout (16.91 dB at tt, c), because the RF nets'
wiring capacitance still loads the interstage and output tanks. S21 peaks
at 2.27 GHz (16.4 dB, c, tt), 1.2 dB above its value at 2.44 GHz
(``doc/failures.rst``). The decoupling's resistance (0.35 ohm, c) costs
0.11 dB of S21 at tt against the 88 units as simulated before, which had
none.
