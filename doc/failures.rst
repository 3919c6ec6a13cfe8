Design failures
===============

Each entry names what failed, its cause, the fix and the best figure after
the fix. Figures are from schematic runs at the corner given.

M1 sized without overlap capacitance
------------------------------------

The first gm/ID table took PSP's ``cgg`` as the whole gate capacitance, so M1
was sized as 100 units of w = 5.5 um, l = 0.25 um. Its 0.27 pF of Cgd, raised
by the first stage's gain, pulled the real part of the input down to 5 to
8 ohm. S11 was -1 to -2 dB, S21 6 to 9 dB and NF 3.3 to 5.7 dB (development
deck with an ideal bias, tt). The overlaps are now added in
``tools/gmid.py``, and M1 moved to the 2 um unit at 0.3 um. Best after the
fix: S21 16.6 dB, S11 -14.0 dB, NF 2.64 dB (``sp`` and ``noise``, tt).

Planned length misses the replica's mismatch budget
---------------------------------------------------

With the 2 um unit, sigma of M1r's current against M1's is 2.84% at
0.20 um and 2.42% at 0.25 um, against 2.4%. The length draw of each instance
adds to the threshold term at short lengths. M1 now uses 0.30 um, which gives
2.13% (``doc/m1_sizing.rst``).

Noise reference at the wrong temperature
----------------------------------------

Holding the source resistor at 290 K with the instance parameter
``temp=16.85`` does not work in ngspice 45. In ``.noise`` it adds TNOM to the
value, so the source sat at 317 K at every corner and NF read 2.43 dB at tt
instead of 2.60 dB. The 3 dB pad test at 85 C caught it (3.27 dB instead of
3.48 dB). The ``noise`` bench now uses a noiseless source and load and
computes the 290 K source reference from 4kT0·Rs and the gain.

Trim search at the end of its range
-----------------------------------

While MB still used the 0.2 um unit and M1 had moved to 0.3 um, the DC trim
search ended at code 0 with 1.66 mA (+10.6%, ``sp`` at tt). MB now uses the
M1 unit, and the search ends at code 37.

Comparator held its stored decision
-----------------------------------

The NAND SR latch's input capacitance depends on the state it stores, so the
StrongARM's two outputs were loaded unequally by more than a 5 mV input is
worth. The first cut made 6 wrong decisions of 12 at tt. Two equal inverters
now sit between each latch node and the SR latch. Best after the fix: 0
errors at every corner (``comparator``).

Comparator offset too large
---------------------------

The first cut had a strong tail and small latch devices, so the latch's
mismatch passed through little pre-gain. Sigma of the offset was 2.5 to
3 mV against the 2 mV that 0.5% of 0.4 V allows. A weak tail, an input pair of
twice the area and larger latch devices bring it to about 0.85 mV (8 seeds at
tt, a hand run outside sign-off). The decision delay grew from 0.9 ns to 2.9
to 6.3 ns, well inside the half clock period.

Reference copy error from the swing of REF
------------------------------------------

MNa's drain follows REF, which moves from 0.63 to 0.95 V over the corners,
while MN0's drain sits at its gate voltage. MNa read 4 to 7% high. Both
mirror drains are now cascoded by devices gated from VB2, so they differ by
19 mV at worst (ff_cold).

DAC span compressed at the core
-------------------------------

A DAC spanning +/-19% of MB's current moved the core only -16.4% and +15.4%,
because S2 falls as the stack's current rises. The base is now 110 units and
the LSB 1/142 of MB's current, which gives the core -19.4% and +18.2% at tt
(``dac_ramp``).

Start-up bench over its CPU budget
----------------------------------

The first whole-circuit start-up did not finish in 10 minutes at tt. Three
causes were found: 317 PSP instances (M2 and the DAC's binary units were
one instance a unit), ngspice's default sparse solver, and trtol cut to 1
because XSPICE devices are present, which took the 100 ns tone window to
29,000 steps. M2 is now 10 fingered units and each DAC bit one fingered
instance, the bench solves with KLU, and ``xtrtol=7`` restores the usual
truncation tolerance. The run then took 5 min 45 s with a PWL tone and about
2.5 min with a sine and the changes above.

Tone gain read low with gear integration
----------------------------------------

With ``xtrtol=7`` the tone window took about 30 steps a period, and gear
integration damped the 2.44 GHz swing. The transient gain read 15.88 dB
where the PWL tone at fine steps read 16.31 dB and S21 is 16.58 dB. The
trapezoidal rule read 16.25 dB, but it stopped with 'timestep too small' at
a comparator edge in mismatch sample 3 at tt, where gear ran through. The
``startup`` bench therefore keeps gear, and its gain reads about 0.4 dB low,
on the safe side of the rows ``function`` and ``function_tt``.

IREF pin driven to 7 V before the supply
----------------------------------------

With IREF applied at full value from t = 0, the IREF pin rose to 7 V in the
start-up bench, because MN0's cascode is gated from VB2 and VB2 needs the
supply. A host source has no such compliance, so the bench now ramps IREF
with the supply, and the datasheet asks that IREF is not applied before
VDD.

M2's gate fingers left open in the drawn core
---------------------------------------------

The first extraction of the drawn core did not finish in 10 minutes
(``signoff extract``, Magic's ``ext2spice`` still running) and was stopped.
The part of the netlist already written showed every one of M2's 66 fingers
as a device of its own with a floating gate. The poly bar that joins the
fingers began 0.20 um above the active, and the PCell's fingers end at
0.18 um, which left a 20 nm gap. The bar now begins 0.12 um above the active
and overlaps the finger ends, and the extraction takes about 2 s.

Drains of the left-hand M1 dummies open
---------------------------------------

LVS then found 5 sg13_lv_nmos in the layout with gate and one terminal on
VSS and the other on a net of its own, one in each row at the left end of the
M1 array. The strap that ties a dummy's gate and drain to the ring was drawn
from the ring to the gate contact only, which on the left-hand side stops
short of the drain strip. Each strap now spans both terminals and the ring on
either side, and LVS matches.

DRC of the first drawn core
---------------------------

The kit's DRC found three rules broken (``signoff run ... --only drc``):

- M5.c1 in 28 places. The ground sheet was cut 1 um round every landing pad
  of the channel, and the cut reached the Via4 rows of the upper ground
  track. Only another net's Metal5 that crosses the sheet is now cut out.
- V2.c1 in 2 places. The Via2 at the first source strip of M2 and of M2r
  stood past the end of the Metal2 source bus. The source buses now extend
  0.4 um past the outer strips.
- Slt.c.M5 in 1 place. The plain Metal5 ground sheet beside the decoupling
  plates was wider than 30 um, which needs slits. The sheet is now made of
  2.2 um rings round the grounded plates, merged, with strips down to the
  ground track.

After these fixes the core is DRC clean and matches in LVS, and S21 of the
extracted core is 14.81 dB at its worst corner (ff_hot) and 16.35 dB at tt.
These runs used a test configuration whose schematic is the core without the
estimated wire loads and with the 15 pF VDDRF decoupling.

Second row of plates cut off from ground after a resize
-------------------------------------------------------

With C0 grown to 62 um on a trial copy of the script (and M2 at 12 units of
16 um), LVS found the bottom plate of the first VDDRF plate on a net of its
own. The second row's pitch follows the tallest plate below it, and C0 is not
grounded, so the rings round the 57.7 um plates beneath no longer reached the
second row's rings. A Metal5 band now runs under the second row, with risers
from every shorter grounded plate below. The trial copy and a second one (C0
50 um, CDEC as two 70 um plates, RDR 1.2 um long) are then DRC clean and
match in LVS, as is the core as drawn.

Wide-line spacing blind between two wide lines
----------------------------------------------

The first cut of ``tools/layout_rules.py`` measured the wide-line rules as
the kit's deck does, as a shielded separation between the metal and its wide
parts. Two 0.5 um Metal1 lines at 0.21 um then gave 0 violations, as did
two 0.5 um Metal3 lines at 0.23 um and two 6 um TopMetal2 lines at 4.9 um
(planted layouts, ``tests/test_layout_rules.py``). A wide line's own edges
lie on the edges of its wide part and shield the neighbour from it. The
kit's deck (``ihp-sg13g2.drc``, tables metal1, metaln and topmetal2) reports
none of the three either. The check now runs without shielding, and the
three cases give 1 each, with 0 at 0.22, 0.24 and 5.0 um.

Untrimmed current spread by the VB1 diode's drain voltage
---------------------------------------------------------

At the reset code the core current was -9.4% at ss_cold and +5.2% at
ff_hot (``startup`` and a DC study of the DAC at code 32, schematic), and
the final code reached 53 at ss_cold and 59 over mismatch. MB ran as a plain
diode at 0.5 to 0.6 V of VDS, while M1 runs at about 0.35 V, and the short
M1 unit's current depends strongly on VDS at the slow corners. MB is now
cascoded by MCB from VB2, which holds its drain at V(S2), and RSB lifts its
source by the drop that Ls gives M1. The DAC's reference diode grew from 22
to 26 units to bring the current at code 32 back to 1.5 mA. Best after the
fix: -4.1% to +4.1% at code 32 over the five corners, and final codes 26 to
40 (``sp`` trim search, schematic).

Comparator offset above 1 mV in mismatch samples
------------------------------------------------

With decisions at +/-1 mV, which rounding to half an LSB needs, 3 of 10
fixed-seed mismatch samples at tt made 6 wrong decisions of 12
(``comparator``, samples 6, 9 and 10). The input pair of 64 um2 a side gave
about 0.85 mV of offset sigma. The pair is now 256 um2 a side and the latch
NMOS 32 um2, and the 10 samples make no wrong decision. The decision delay
grew from 4.9 ns to 7.3 to 8.0 ns, inside the half clock period.

DAC monotonicity figure that could not fail
-------------------------------------------

``dac_ramp`` started its result vectors from ``vector(64)``, which already
holds the ramp 0 to 63, so a sweep whose operating points all failed printed
``dac_monotonic = 1``. The vectors now start at zero, so a flat or failed
sweep gives 0. ``tests/test_bias_benches.py`` runs the bench on a front end
whose code reaches nothing and on one with no operating point, and both
give 0.

Reference copy error from the cascodes' drain voltages
------------------------------------------------------

MNa read 0.30% above IREF at tt and 0.54% at ff_hot (DC study, schematic),
because MCA's drain sits at REF and MC0's at the IREF pin, 0.2 to 0.4 V
apart, and the short cascodes passed part of that to NA. MC0 and MCA are
now 36 um by 1 um, and the copy error is 0.15% at tt and 0.28% at worst
(ff_cold).

Interstage centred on the band
------------------------------

Moving L1 from 7.7 to 6.6 nH brought S21's peak from 2.35 to 2.47 GHz, but
S11 at tt rose to -6.25 dB and K fell to 1.21 (development decks with the
present input network, tt). The output tap alone, matched at 2.44 GHz for the
extraction estimate (C5 1.02 pF, C6 0.91 pF), took S11 at ff_hot from -10.73
to -10.08 dB. M1 has no cascode, so its Cgd, raised by the first stage's
gain, puts a feedback conductance at G1 that depends on the phase of D1. The
input match relies on D1 being capacitive in the band, that is on the
interstage resonating below it. The interstage therefore stays near 2.30 GHz,
only the output tap was retuned (C5 and C6 1.1 pF each, with Ld at 4.55 nH),
and L1's allowance for extraction is left to the input network's rebuild
(``doc/input_network.rst``). Best after the fix: S11 -14.95 dB at tt and
-10.88 dB at ff_hot, S22 -15.36 dB at tt and -10.66 dB at ss_cold (``sp``).

VDDRF on a bond wire without decoupling
---------------------------------------

With VDDRF and VDD fed through 1 nH and 0.5 ohm and nothing on the core to
decouple VDDRF, K fell to 1.094 at tt and 1.061 at ff_cold, S22 rose to
-5.7 dB, and the bond wire carried the whole tank current (0.56 mA at tt for a
-40 dBm tone). The top of Ld sat behind 15 ohm of bond-wire reactance. A
40 pF MIM on VDDRF now returns the tank current on the core, and Ld grew by
0.15 nH to take up the -j1.8 ohm that the MIM leaves against the bond wire.
Best after the fix: K 1.353 at tt and 1.311 at ff_cold, 0.09 mA of RF current
in the bond wire at tt (``sp``, ac run in a development deck).

Shorter Ls raised NF
--------------------

In the input network's development sweep, Ls = 2.0 nH with C1 = 0.47 pF and
Lg = 3.65 nH held S11 at -12.5 dB at every corner but gave NF 2.81 dB at tt,
against 2.61 dB at 3.0 nH. A shorter Ls lowers NFmin at the gate but moves
Zin* away from Zopt there, and a lossless network cannot change that
distance. Lg's loss also grows as the network transforms 50 ohm further down.
The proposed network keeps Ls at 3.0 nH. Best figure: NF 2.608 dB at tt with
S11 at most -12.61 dB at five corners (development decks, not yet built).

Input network off its noise optimum on the extracted core
---------------------------------------------------------

With C1 0.1 pF, C2 75 fF, Lg 2.5 nH and L1 7.7 nH, the extracted core gave NF
2.855 dB at tt and 3.497 dB at ff_hot, 0.86 dB above NFmin at RFIN, and S11
of -12.80 dB at ss_cold (``sp`` and ``noise``, five corners, extracted). The
values had been chosen on the schematic. Extraction adds 71 fF of wiring to
G1, 20 fF from G1 to D1 and more gate capacitance, which moves both Zin and
Zopt at G1, and C1 at PADG then pulled Zs away from Zopt. C1 is now 40 fF,
Lg is 4.05 nH and L1 7.1 nH, all chosen on the extracted core. Best after the
fix: NF 2.526 dB at tt and 3.116 dB at ff_hot, S11 at most -13.44 dB
(ff_cold), S21 at least 15.24 dB.

Interstage tank centred on the extracted core
---------------------------------------------

L1 at 7.1 nH puts the D1 tank at 2.29 GHz at tt. With the previous input
network, 7.1 nH alone took S11 to -8.8 dB at ff_hot. Centring the tank needs
6.2 nH (2.41 GHz at tt, 2.45 GHz at ff_hot). Retuned for that (C1 0.38 pF,
no C2, Lg 5.45 nH), the extracted core gave S11 of -12.32 dB (ff_cold) and
0.4 dB more S21 (15.66 dB at ff_hot), but NF 2.804 dB at tt and 3.389 dB at
ss_hot, 0.3 dB worse, S22 of -9.14 dB (ff_hot) and K of 1.47 (``sp`` and
``noise``, five corners). The cause is M1's Cgd. Below the tank's resonance
D1 is capacitive and the Miller term adds real part at G1. A centred tank
removes it, so the network must transform further and Lg's share of F - 1
grows from 0.13 to 0.22. No fix keeps NF, because a cascode is outside this
stage's topology. L1 stays at 7.1 nH, with the figures of the entry above.

Two layout builds at once
-------------------------

``make crossings`` and ``make input-network`` were started together, and
each drew the core. One of the two KLayout runs stopped in the kit's PCell
library with ``No such file or directory: '/tmp/bondpad_code_pre.py'``,
because the library writes and removes a fixed file under /tmp while it
loads. The other run's GDS was complete, and LVS matched. Start one layout
build at a time; CI builds the core once, before sign-off.

Calibrated error following the poly corner
------------------------------------------

With the VB1 diode cascoded and the reference cascodes lengthened, the
calibrated core current still read +1.11% at ss_cold and -0.78% at ff_cold
(``startup``, schematic), against the aim of +/-0.5%. A DC study at code 32
split the ratio of core to ten replicas into two parts. M1r's source
resistor (rppd, +/-10% with the corner) stood in for Ls's fixed 4.6 ohm and
moved M1r's gate-source voltage by +/-0.5 mV, and S2r's gap to S2 (11 to
20 mV, M2r's lower drain voltage) moved M1r's drain. Three attempts were
made. M2 and M2r at 0.6 um narrowed S2r's gap only from 11..21 mV to
10..17 mV and took S21 to 8.9 dB at ss_hot, so they were dropped. RDR at 20 ohm brought M1r's drain to D1 on
average. M1r's sources were moved onto S1, which removed the resistor. Rrep's
rounding offset was then cut from 0.28% to 0.1% for the 0.2% by which the
core still reads above ten replicas. Best after the fixes: -0.19% to +0.17% at the five
corners (CI run, extracted core).

Gear's damping in the two-tone bench
------------------------------------

The first two-tone runs used the project's Gear rule at 12.8 ps, 32 steps a
period at 2.44 GHz. On a 40 MHz tone pair at -30 dBm (25 ns window, extracted
core, tt), Gear read IIP3 at -11.35 dBm, 0.79 dB above Gear at 3.2 ps
(-12.14 dBm), and the single-tone gain 0.43 dB low. Gear's damping lowers
the gain of the tanks ahead of M2, which is where the intercept is set, so
the error lands on the optimistic side. The fix is the trapezoidal rule in
``benches/iip3.sp`` at the same step and cost, which read -11.97 dBm, 0.17 dB
above the fine Gear run. Best after the fix: IIP3 = -14.20 dBm on the 1 MHz
pair at -45 and -35 dBm (``make iip3``).

Model capacitances from the NQS operating point
-----------------------------------------------

The first cut of the Verilog-A model took Cgs, Cgd, Cgb, Cdb and Csb of M1
and M2 from the ``op`` values of their units. The units are ``rfmode=1``
devices, PSP's non-quasi-static variant, whose ``op`` values hold only the
quasi-static part of the gate charge: 2.6 fF of the 5.1 fF that a unit of M1
shows at its gate at 2.44 GHz. The model's input missed its resonance, and S21
read 4.13 dB above the transistors with the model's S11 at -1.35 dB
(``model`` bench, tt). The bench now drives each unit's gate, drain and source
in turn at the whole circuit's terminal voltages and reads the element values
from the 3 x 3 admittance at 2.44 GHz. Best after the fix: -0.013 dB at tt.

Model without the units' own losses and source terms
-----------------------------------------------------

With gm, gmb, gds, Cgs, Cgd, Cgb, Cdb, Cds and the drain's transcapacitance
taken from the admittance, the element model was within 1.6% of each unit's
admittance, and S21 read 0.13 to 0.41 dB above the transistors over five
corners (0.41 dB at ff_hot, model S11 -12.4 dB against -16.3 dB at tt). The
real part of the gate-source admittance (2.5 uS a unit of M1, the NQS channel
loss) brought tt to -0.15 dB. The source's response to the drain voltage and
its conductance to the bulk brought it to +0.001 dB, and the source's own
response to the gate left the element model within 0.04% of the admittance.
Best after the fix: -0.045 to +0.015 dB over five corners.

First stage noise without the loss of Ls
----------------------------------------

The model keeps Ls's resistor noiseless because the first stage's noise pair
holds its noise, but the noisy ``.sp`` of the first stage alone had the
resistor noiseless too. The model's NF read 2.39 dB against 2.53 dB on the
transistors at tt. The first stage deck now gives Ls its thermal noise. Best
after the fix: model NF 2.59 dB against 2.53 dB at tt.

Two-tone sweep below the transient's floor
------------------------------------------

The first two-tone sweep on the model started at -45 dBm a tone. Its IM3
product there read -98.9 dBm, on the numerical floor of the transient, and the
fit over the three lowest powers gave an IM3 slope of 2.49 and an IIP3 of
-8.0 dBm (``model/two_tone.py`` at tt). The sweep now starts at -40 dBm. Best
after the fix: slope 2.92 and IIP3 -7.1 dBm (``make model-iip3``).

Model IIP3 above the transistors'
---------------------------------

``make model-iip3`` gave an IIP3 of -7.08 dBm at tt, where ``make iip3`` on
the extracted core gave -14.20 dBm. The model's only nonlinearity is the
cubic term of each stage, from a DC sweep of one unit. The transistors'
intercept rises by 3.4 dB when the tones move from 1 MHz to 40 MHz apart, so
second-order products that mix through the difference frequency (the shared
S2 node of the stack) are the likely cause; this was not isolated. Not
fixed: the datasheet takes linearity from the transistors, and no row reads
the model's IIP3. Best figure: 7.1 dB apart.

Wire resistance of the first drawn core
---------------------------------------

With resistance extracted as well as capacitance (``make rc-check``), the
first drawn core gave S21 of 6.04 to 8.86 dB against 11 dB and NF of 4.21 to
5.90 dB against 4.5 dB over the five corners, 9.2 dB and 2.4 dB worse than
its capacitance-only extraction at tt. The trim search also moved from code
35 to 57 at tt and reached 63, the end of its range, at ss_cold, where the
core current was 1.483 mA; the cause of the shift was not isolated. The RF
paths were drawn as 1 um Metal4 tracks with via stacks of 4 to 6 cuts and a
thin VSS, and ``tools/net_resistance.py`` gives, for example, 11.7 ohm from
the G1 pin to M1's gates and 17.2 ohm from the VSS pin to M1's substrate
ties. The core was redrawn as an RF layout (``doc/layout.rst``), with wide
top-metal routes, distributed via arrays and a Metal5 ground sheet. Best
after the fix (``make rc-check`` on the redrawn core): S21 13.48 to
15.86 dB and NF 2.26 to 3.30 dB with resistance, 0.35 dB and 0.15 to
0.16 dB from the capacitance-only figures at tt and ff_hot, G1 1.08 ohm.

Antenna ratio of the replica gates
----------------------------------

The kit's antenna deck (``tools/antenna.py``) marks 32 Ant.b violations on
the first drawn core, 16 gate areas each at TopMetal1 and TopMetal2. The gates
carry no protection diode, and the MIM plates wired to them (CB1 on M1r's
gates, CB2 on M2r's) bring the cumulative metal ratio to 257 to 343 against
200. The redrawn core gives each bias net the drain junction of an off NMOS
unit. Best after the fix: no marker (``layout_antenna``).

Unstable in the package with Ls returned on VSS
-----------------------------------------------

Every RF bench tied VSS to the simulator's ground. With 1 nH and 0.5 ohm
in VSS and in each supply (``sp_package``, extracted core, load on VSS), the
least K was 1.13 at tt, 0.98 at ss_cold and 0.79 at ff_cold, with S11 at
+0.02 dB near 0.56 GHz at ff_cold. The VDDRF decoupling resonates with the
VDDRF and VSS bond wires there, and Ls returned on VSS put that swing into
the input loop. With the load on the board's ground and 2 nH in VSS, K was
-0.25 at ff_cold. Ls now returns on its own pin, VSSLS, bonded beside the
source (``doc/ground.rst``). Best after the fix: least K 1.51 (ss_cold) to
1.90 (ff_hot) with the load on VSS, and at least 1.15 up to 0.3 nH in VSS
with the load on the board's ground (``make ground-sweep``).

Core lost its gain to its own wire resistance
---------------------------------------------

The first drawn core passed DRC and LVS, but with resistance extraction
(``parasitics = "rc"``) it gave S21 6.0 to 8.9 dB and NF 4.2 to 5.9 dB over
the corners. Every RF net was one 1 um Metal4 track reached through via
stacks of 4 to 6 cuts, so G1 had 11.2 ohm from its pin to M1's gates and g2
21 to 34 ohm. The core was redrawn as an RF layout (``doc/layout.rst``).
Best after the fix: every RF path at 1.28 ohm or less, S21 14.94 dB and NF
2.70 dB at tt on the rc netlist.

Antenna diodes stopped the resistance extraction
------------------------------------------------

The kit's dantenna diodes on VB1 and VB2 cleared the antenna deck, but
Magic's resistance extraction of the core then ended with a segmentation
fault (``signoff extract`` with ``parasitics = "rc"``). Each bias net now has
an off NMOS unit whose drain and source junctions protect the gates, in the
schematic as well. Best after the fix: no antenna item, and the rc netlist
extracts.

Metal5 over its density maximum
-------------------------------

The first RF floorplan, with S1 sheets on Metal4, Metal5 and TopMetal1 over
M1's array and a 57,000 um2 outline, reached 77.4% of Metal5 (and 70.3% of
TopMetal1), and a wider outline 66.1%, against 60%. MIM's bottom plate is
Metal5, so the plates alone fill most of the allowance. S1 left Metal5 and
TopMetal1, the outline grew to hold the bias routing, and Metal5 stays in
pads where the decoupling strip meets TopMetal1. Best after the fix: Metal5
58.9%, TopMetal1 56.0%.

Wide RF metal detuned the tanks
-------------------------------

The first RF drawing met every resistance aim (G1 0.59 ohm, g2 0.60 ohm)
but gave S21 11.02 dB at tt with capacitance-only extraction and 10.88 dB on
the rc netlist, against 16.71 dB for the schematic. Its wide row buses,
adjacent straps of G1, D1 and S1, an S1 sheet over the array and gate bands
0.3 um from D2 and S2 put 279 fF of wiring on D1, 234 fF on G1 and 139 fF on
G2, where the core drawn before had 131, 101 and 56 fF, and S21 peaked at
2.16 GHz. Straps on every other column, 0.5 um row buses, Metal3-only gate
bands 2 um from D2 and S2 and an S1 trunk outside the array brought D1 to
159 fF, G1 to 122 fF and G2 to 82 fF. Best after the fix: S21 15.29 dB (c)
and 14.94 dB (rc) at tt, still 1.6 dB below the core drawn before (16.91 dB,
c). Further cuts in capacitance raise G1, g2 or D1 above their resistance
aims.

Decoupling cut to four plates
-----------------------------

Four 5 pF plates (20 pF) kept Metal5 under its maximum, but the package
bench reported Rollett K of 0.63 to 0.70 with 20 pF, from the series
resonance of the decoupling with the bond wires near 0.55 GHz, and 1.51 to
1.64 with 40 pF. 88 thin-oxide NMOS units (22 pF) were added under two of
the plates. Best after the fix: 42 pF on VDDRF with Metal5 at 58.9%, and
the package rows met at every corner in the CI run on the redrawn core.

Unstable with RFIN's pad on VSS
-------------------------------

When the pad and ESD capacitance of the bonded connections was added to
``sp_package`` (150 fF each, an estimate, with 1 nH and 0.5 ohm in RFIN and
VSSLS), the least K at ff_cold fell from 1.517 to 0.921 at 0.54 GHz, with S11
near 0 dB there (extracted core). The pad of RFIN alone took K to 0.908, while
the pads of S1 and VSSLS alone gave 1.398 and 1.479. A pad on VSS couples
RFIN to the VSS bounce at the resonance of the VDDRF decoupling with the
bond wires. RFIN's pad and clamp now return on VSSLS (``cpad_rfin`` in
``spice/lorikeet_rx.spice``). Best figure: least K 1.373 (ff_cold) to 1.733
(ff_hot) over the five corners, all three pads in place.

Coils not retuned for the redrawn core
--------------------------------------

The redrawn core's wiring (D1 159 fF, G2 82 fF) pulled the interstage tank
down, so S21 at 2.44 GHz fell to 15.29 dB at tt and 13.84 dB at ff_hot
(``signoff sim signoff/lorikeet_rx.toml sp noise``, extracted core,
capacitance only). A shorter L1 brings the gain back, but the least K falls
with it, because K is least near the gain's peak and M1's Cgd feeds more
back at higher frequency. On ``sp`` at tt with Lg 4.05 nH and Ls 3.0 nH,
L1 6.2 nH gave 16.44 dB with K 1.52 and S11 -11.4 dB, and 6.6 nH gave
16.02 dB with K 1.60, against K 1.70 with the built values. A shorter Ld
raises K but gives back the gain, and a longer Ls (3.3 nH) did not raise K.
The best point that kept K at 1.70 or more at tt was L1 6.8 nH, Ld 4.2 nH
and Lg 3.9 nH. Over the five corners it gave S21 15.61 dB at tt and 13.85 dB
at ff_hot, a worst S11 of -12.0 dB (ff_cold) and a least K of 1.56
(ss_cold), but NF rose to 2.58 dB at tt and 3.18 dB at ff_hot, and S22 at
ff_hot to -9.6 dB. The built values were kept. Best figure: 15.29 dB at tt
with every limit met.

Model refused the redrawn core's wiring
---------------------------------------

The first ``make signoff`` on the redrawn core ended with no figure for
``model_s21`` and ``model_gain``. The model's parameter extraction lumps the
extracted wiring capacitance onto the couplings that the model carries, and
fails when more than 0.5 fF between kept nets has no place. The wide RF
metal added 5.5 fF of such wiring, mostly G1 to VDDRF (2.1 fF), S2 to RFOUT
(1.3 fF) and S1 to G2 (1.3 fF). The model now carries five more couplings
(PADG, G1 and D1 to VDDRF, S1 to G2, S2 to RFOUT), and 0.15 fF stays out.
Best after the fix: model S21 within -0.305 to -0.078 dB of the transistors'
at the five corners (``signoff sim signoff/lorikeet_rx.toml model``), against
-0.045 to +0.015 dB on the earlier core.

Benches slower on the redrawn core
----------------------------------

On the redrawn core ``startup`` took 7.1 CPU-minutes at tt and ``dac_ramp``
5.2, against 3.3 each on the earlier core, and a later CI run on an idle
host of the same kind ended in SIGNOFF FAIL, because every ``startup`` run
passed the bench's 10-minute time-out with eight runs at once. Three causes
were found. The 88 decoupling units of five fingers became 440 PSP devices
of the extraction's 640, the start-up transient was capped at 1 ns steps
over the whole search and carried a 100 ns tone (7,762 of its 19,462 time
points), and ``dac_ramp`` solved 65 fresh operating points. The decoupling
is now two devices of 20 fingers (240 devices in all), the transient steps
at up to 5 ns with a 32 ns tone, and ``dac_ramp`` is one DC sweep. Best
after the fix, on the same host at tt: ``startup`` 106 CPU-seconds against
354 and ``dac_ramp`` 37 against 254, with the same code, cycles and
currents (README, Run time).

Ten-finger decoupling too resistive
-----------------------------------

The first redraw of the decoupling used ten fingers a plate at the widest
finger that LU.b allows (36 um), which needs l = 2.45 um for the same gate
area. Channel resistance grows with the square of the length, so the
decoupling had 0.63 ohm at 2.44 GHz, S21 fell 0.22 dB at tt and the package
bench's S11 rose 1 dB. Twenty fingers a plate at l = 1.2 um give 0.345 ohm
(``make decap-ac``, capacitance-only extraction). Best after the fix: S21
0.11 dB below the 88 units at tt, every package row met.

Decoupling resistance not simulated
-----------------------------------

The 88 decoupling units had no ``rfmode``, so the model carried neither gate
nor channel resistance and the decoupling read 5 milliohm at 2.44 GHz. The
new devices carry ``rfmode=1`` like M1 and M2. The old units with
``rfmode=1`` would have read 0.18 ohm. Best after the fix: 0.345 ohm (c) and
0.465 ohm (rc) at 2.44 GHz, S21 at least 13.67 dB over the corners.

Sense joints unequal
--------------------

Rref's two segments were joined on Metal2 with two Via1 cuts at each head
(21.1 ohm) and Rrep's on Metal1 (10.9 ohm), so with wire resistance the REF
side had 10 ohm more in series and the crossing current read +0.37% high.
Both are now joined alike on Metal2 with equal length and cuts, and leave
through identical pads. Best after the fix: 36.04 ohm of series wiring for
Rref against 36.01 ohm for Rrep (``make rc-check``).

Replica stack wiring
--------------------

S2R had 9.8 ohm and S2RD 30.2 ohm of wiring, which lowered M1r's drain by
about 6 mV with wire resistance and moved the crossing current by +0.43%.
S2R now runs on a wide Metal2 bar and a Metal4 riser, S2RD on TopMetal2 with
12 TopVia2 cuts at each end, and M1r's drain stubs carry four Via1 cuts.
Best after the fix: 3.0 and 3.1 ohm, M1r's drain 0.92 mV lower from this
wiring, crossing current within 0.02% of the capacitance-only figure at
every corner (``make rc-check``). Interpolated to the crossing, M1r's drain
still reads 1.15 mV (tt) and 1.22 mV (ff_hot) lower with resistance, so the
1 mV aim is missed by the part that the higher rc code adds. The cause of
that part was not isolated.

Quadratic noise post-processing
-------------------------------

``benches/noise_post.py`` grouped the noise sources by testing every pair of
names, so the rc noise table (37,526 sources) ran 5.9 CPU-minutes without
finishing. Each name is now looked up by its heads in a dictionary. Best
after the fix: 1.1 CPU-seconds on the rc table, the same NF and
contributors, and a test that counts calls on generated tables.

Mismatch draw stopped by the replica's non-quasi-static model
-------------------------------------------------------------

A start-up mismatch draw at ss_hot (ngspice seed 1304) stopped at 7.760 us
with "timestep too small", during the comparator's last firing. Kickback
pulled REP and REF down by about 40 mV, and in one 40 ps step the internal
non-quasi-static states of all ten M1r units jumped, with no fast change at
any of M1r's terminals. One unit's states then ran away, driving S2RD to
-15.5 V and S2R to -3.25 V. This is a numerical runaway of the kit's NQS
model, which ``rfmode=1`` selects, not a circuit event, and no tolerance was
changed. M1r and M2r carry only DC, and their DC model is the same without
``rfmode``, so they now leave it out. The kit draws different mismatch
values for an instance without ``rfmode``, so after the fix seed 1304 is a
new draw for the replica's devices. Best after the fix: the draw runs
through at -1.04%, code 40, 23.5 cycles on this design
(``make draw-ss-hot-1304``, extracted core), and REP and S2R settle as in
``doc/firing_ss_hot_1304.png``.

DAC code sweep with KLU
-----------------------

A single DC sweep of the code with KLU took ``dac_ramp`` to 40 CPU-seconds at
tt with the same figures, but KLU could not solve code 50 at ff_cold, and on
the redrawn decoupling it failed the first operating point there. The bench
sweeps without KLU, in Gray order so that each step flips one bit. Best
after the fix: 37 CPU-seconds at tt, every corner solved, and 341 s of wall
time at ff_cold against 389 s in binary order.

Tone start seen late at ff_hot
------------------------------

The first cut of the start-up transient carried a 32 ns tone. At ff_hot one
5 ns step crossed the tone's start, because the sine source sets no
breakpoint there, so the post script found the start 3.1 ns late and
refused the gain window as too short, and every start-up row at ff_hot gave
no value. The tone now runs 36 ns, which leaves room for one whole step of
lag before the 49-cycle window. Best after the fix: every start-up row met
at the five corners (``make signoff``, tone gain 13.15 to 15.53 dB).

Planted VB2 fault no longer caught
----------------------------------

With the crossing current added to the ``sp`` post script, the planted
short of the VB2 resistor drove the search to code 0, where REP stays below
REF at codes 0 and 1. The post script then stopped on a bracket without a
crossing and printed no S21, so the fault's row gave no value and signoff
counted no catch. A search pinned at code 0 or 63 on the side where the trim
range has run out now prints its S-parameters and no crossing current, and
any other bracket without a crossing still fails. Best after the fix: the
fault is caught by row ``s21`` (``make signoff`` and the CI run).

Dummy loads in the clock tree
-----------------------------

With the tracking logic the design grew from 141 to 336 cells, and clock-tree
synthesis inserted five dummy load cells with floating outputs and no
parasitics. Every timing report then refused the design as unannotated. The
flow now passes ``-dont_use_dummy_load`` to clock-tree synthesis through
``CTS_ARGS`` in ``flow/config.mk``. Best after the fix: no unannotated
driver, hold slack 0.207 ns at the fast corner (``sar_flow``).

TRACK seen as an unconstrained endpoint
---------------------------------------

TRACK first carried only a maximum-delay bound, which left the D pin of its
synchroniser unclocked in the setup check. It now has a zero input delay
against CLK as well, and the 10 ns bound stays. Best after the fix: 9.71 ns
of slack on that bound (``sar_flow``).

Upward tracking at half speed
-----------------------------

In the first cut of the tracking logic a trial code that held became the
trim, but the next trial waited for another decision, so the code rose by
one LSB every 8 cycles. A held trial now starts the next trial at once.
Best after the fix: 4 cycles a step in both directions (``sar_tb``).

Calibration drifted with the code held
--------------------------------------

With the code held after calibration, the core current moved 5.8 to 7.8%
from one end of supply and temperature to the other (``drift``, joint
figure, extracted core). At tt and code 35, 1.2 to 1.32 V on VDD raised
MNB's current by 0.96%, because its drain PG moved one for one with VDD,
and the uncascoded PMOS copies by another 0.40%. From 27 to 85 C the ratio
of the core to MB rose 1.12% (2.7% at ff and 1.32 V), because MCB was a
triode drop, so MB's drain fell 12 mV while M1's rose 7 mV. ``bias_dac`` now
feeds VB2 from its own IREF branch, cascodes MNB to N0 with a VB2-gated finger
of MC0, cascodes the PMOS mirror at a low voltage, and shifts the DAC's
output 0.2 V above VB1 so that MCB runs saturated at M2's density. Best after
the fix: joint figure 1.07 to 1.96% at the five corners (``drift``).

Level-shift sink out of saturation
----------------------------------

The first level shift sank IREF/12 from VB1, which is only 0.355 V at ff and
85 C. The sink left saturation there, its current fell 1.9% from -20 to 85 C,
and MB's current rose 0.35%. The sink is now IREF/48 (w = 0.5 um) with
77 kohm for the same 0.2 V. Best after the fix: MB's current moves 0.15%
over temperature at ff (an operating point by hand, extracted core).

Cascode gate from a strong-inversion diode
------------------------------------------

An 8/2 um diode for the PMOS cascode gate VCP barely moved with temperature,
while the VSG of the cascode MPRC fell 64 mV. The mirrors' VSD grew from 0.17
to 0.21 V at ss, and the output cascode MPX sat 4 mV below VSDsat at 85 C and
code 63. VCP is now a copy of MPRC under a 15 kohm drop. Best after the fix:
the mirrors at 0.19 to 0.20 V at both ends, MPX 12 mV above VSDsat at code 32
and 3 mV below it at code 63 (ss, 1.08 V, 85 C), a code the search does not
reach at ss.

Drift bench's temperature proof with the wrong sign
---------------------------------------------------

The first cut of the ``drift`` deck proved that its temperature setting took
effect by a fall of the IREF pin's voltage. The pin rises with temperature
(580.7 to 633.6 mV at tt), so the deck stopped with an error at tt. A
weak-inversion NMOS in the bench now serves as the thermometer. Best after
the fix: it falls 89 mV from -20 to 85 C at every corner.

Control vectors shadowed by node names
--------------------------------------

In ngspice 45 a ``let`` vector named like a node of the circuit, such as
``held`` or ``supply``, took the node's 4-point vector from the last DC sweep
and stopped the ``drift`` deck with "upper limit 4 should be 3". Vectors made
after an analysis also vanished at ``destroy all``. The deck's vectors are
now named apart from every node and made before the first analysis. Best
after the fix: the deck's tests pass on their stand-in front ends.

Held core current above its target
----------------------------------

With HOLD high the replica's 150 uA leaves Ls, S1 falls 0.69 mV and the core
current rises 0.89% at the same code (``sp``, tt). The search had centred the
current with the sense on, so the held current, the one a packet sees, read
1.520 mA at tt and the ``startup`` figure was +1.52%. Rrep's two segments
are now 5.05 um instead of 4.995 um, which moves the crossing down by about
1%. Best after the fix: 1.4972 mA held at tt (``sp``) and ``bias_error``
+0.04% (``startup``, tt).

Noise of the rc extraction with the sense supply off
----------------------------------------------------

With HOLD high, ``make rc-check`` gave no NF at ss_cold, because ngspice 45
printed -nan for the integrated noise of one wire resistor of Magic's VSS
mesh (Rw8100, 8.75 kohm between two fragments of the VSS label), and the
noise post script refuses a -nan line. The same deck with HOLD left low gives
a finite total, and the capacitance-only extraction and the other four rc
corners are not affected. The cause inside ngspice was not found. The row is
listed in ``signoff/pending``. Best figure: NF 2.17 dB at ss_cold on the
capacitance-only extraction, 2.73 to 3.34 dB with resistance at the other
corners.
