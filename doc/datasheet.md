# lorikeet-rx datasheet

lorikeet-rx is a 2.4 GHz low-noise amplifier hard macro for IHP SG13G2. It
amplifies the antenna filter's output for the mixer of a wearable telemetry
receiver, with 50 ohm at both ports, a noise figure of 2.60 dB and 2.08 mW
from a 1.2 V supply at tt (`make signoff`, extracted core). Two common-source stages share one DC current of
1.5 mA. At power-up the macro sets that current itself: a 1:10 replica of the
amplifier's stack is compared with a reference current from the host, and a
successive-approximation search trims a 6-bit current DAC until the two
agree. Gain and noise figure then hold over process, supply and temperature.

## Block diagram

```
              VDDRF                                        VDD
                |                                           |
               Ld        CDEC                +--------------+-----------------+
                |                            |              |                 |
RFIN --C0--+--Lg--+-- G1     D2 --C5--+-- RFOUT     Rrep         Rref        bias_dac
           |      |          |        |              |            |         (IREF, code)
          C1     C2         M2       C6             REP          REF         |     |
           |      |          |        |              |            |         VB1   VB2
          VSS    VSS        S2 --C3-- VSS           M2r    sa_comparator
                  |          |                       |     (CLK, EN)
                 M1         L1                      RDR          |
                  |          |                       |          DEC
                 S1         D1 --C4--> G2           M1r          |
                  |                                  |      sar_cal --> code, EN, DONE
                 Ls                                  S1
                  |
                VSSLS
```

| Block | Contents |
|---|---|
| `lna_core` (drawn) | M1, M2, C0 to C6, the 42 pF VDDRF decoupling (20 pF MIM, 22 pF thin-oxide NMOS), the replica M1r and M2r, Rrep and Rref |
| off-core coils | Lg 4.05 nH and Ls 3.0 nH, each counting its 1 nH bond wire (RFIN's, VSSLS's), L1 7.1 nH, Ld 4.55 nH, each coil with a Q of 10 at 2.44 GHz |
| `bias_dac` | IREF mirror, cascoded 6-bit binary-weighted PMOS DAC, the M1 mirror diode (VB1) behind a level shift, the VB2 generator, the sense supply switch for Rrep and Rref |
| `sa_comparator` | clock gate, StrongARM latch, SR latch and output buffer |
| `sar_cal` | the calibration search and tracking, synthesisable SystemVerilog on sg13g2_stdcell |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | bias, DAC, replica, comparator, logic |
| VDDRF | supply | same as VDD | top of Ld, decoupled on the core by 42 pF |
| VSS | ground | 0 | the macro's ground, tied to the substrate, and the return of RFOUT's load |
| VSSLS | ground | 0 | bottom of Ls alone, bonded to the board's ground beside the RF source |
| RFIN | input | 50 ohm | from the antenna filter, DC-blocked by C0 |
| RFOUT | output | 50 ohm | to the mixer, from the tap of C5 and C6 |
| IREF | input | 150 uA sourced into the pin, which sits at 0.54 to 0.68 V | calibration and DAC reference |
| CLK | input | CMOS, 2 to 8 MHz (4 MHz nominal) | search and comparator clock |
| RST_N | input | CMOS, active low | asynchronous reset of the search |
| TRACK | input | CMOS, asynchronous | high after DONE lets the code follow supply and temperature; low freezes it and turns the sense off |
| DONE | output | CMOS | high once the bias is calibrated |
| CAL_FAIL | output | CMOS | high after DONE while the trim code sits at 0 or 63, where the trim range has run out |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| Supply VDD = VDDRF | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -20 C | 27 C | 85 C |
| IREF | 145.5 uA | 150 uA | 154.5 uA |
| IREF source compliance | VDD - 0.39 V | | |
| CLK frequency | 2 MHz | 4 MHz | 8 MHz |
| Source and load impedance | | 50 ohm | |
| Inductance of VSS to the board, load on VSS | | | 1 nH, 0.5 ohm |
| Inductance of VSS to the board, load on the board | | | 0.3 nH, 0.15 ohm |
| Ls, coil and VSSLS bond wire | 2.55 nH | 3.0 nH | 3.45 nH |
| VSSLS bond wire, counted in Ls | | 1 nH, 0.5 ohm | |
| RFIN bond wire, counted in Lg | | 1 nH, 0.5 ohm | |

You must apply IREF no earlier than VDD, and release RST_N only after both
the supply and IREF have settled. The search cannot see IREF. A search that
runs without it ends near code 0 or 63, and the core current stays far from
its target until the next reset. CAL_FAIL then rises with DONE, so you can
reset and calibrate again (bench `startup_iref_late` at tt in the CI run,
extracted core: code 63, CAL_FAIL high). The IREF
pin sits at 0.54 V (ff_cold) to 0.68 V (ss_hot) after calibration (`startup`
in the CI run, extracted core), and to 0.684 V at ss_hot with IREF at
154.5 uA (an operating point outside sign-off), so your source needs a
compliance of at least VDD - 0.39 V. The testbenches feed it from a cascoded
PMOS mirror on the host's supply (`benches/host_iref.spice`).

## Ground and package

Ls returns on its own pin, VSSLS, which you bond to the board's ground beside
the ground of the RF source. That bond wire is part of Ls's 3.0 nH. Ls was
sized with a VSSLS wire of 1 nH and 0.5 ohm, so its coil is 2.0 nH, and Ls
(coil and wire) must stay within 2.55 to 3.45 nH. RFIN's bond wire is counted
in Lg in the same way (a 3.05 nH coil with a 1 nH wire). If your wires differ
from 1 nH, change the coils by the difference. RFIN's pad and ESD clamp
return on VSSLS. Every other return of the macro is on VSS, and RFOUT's load
must return on VSS too, as a mixer on the same chip does. The input loop then
closes on the source's ground, and the output loop on the core. The scheme
is described in `doc/ground.rst`.

With the load on VSS, the macro is stable with 1 nH and 0.5 ohm in VSS and in
each supply. If your load returns on the board's ground instead, for example
on a test chip that drives an instrument, the load's current flows through
the VSS connection, and that connection must stay at or below 0.3 nH and
0.15 ohm. K stays above 1 up to 0.5 nH at every corner and falls below 1 at
0.7 nH, so the limit keeps a margin. Parallel down-bonds do not
reach this limit with 1 nH wires. With a mutual coupling k between every
pair, n wires of L each give L(1 + (n - 1)k)/n, which never falls below kL,
so at k = 0.3 three wires give 0.53 nH and no number of them gives 0.3 nH.
Use a bumped ground, or down-bonds of 0.5 nH or less, of which three give
0.27 nH at k = 0.3. At 0.3 nH S22 has risen to -11.4 dB (ff_hot) in band.

| Load returned on | VSS to the board | Ls | Least K from 0.1 to 10 GHz | Worst S22 in band | Run |
|---|---|---|---|---|---|
| the macro's VSS | 1 nH, 0.5 ohm | 3.0 nH | 1.36 (ss_cold) to 1.75 (ff_hot), 1.49 at tt | -11.2 dB (ss_cold) | row `rollett_k_package`, redrawn core |
| the macro's VSS | 1 nH, 0.5 ohm | 2.55 nH | 1.42 (ss_cold) to 1.83 (ff_hot) | -11.7 dB (ss_cold) | row `rollett_k_package_ls_low`, redrawn core |
| the macro's VSS | 1 nH, 0.5 ohm | 3.45 nH | 1.31 (ss_cold) to 1.68 (ff_hot) | -10.7 dB (ss_cold) | row `rollett_k_package_ls_high`, redrawn core |
| the board's ground | 0.1 nH, 0.05 ohm | 3.0 nH | 1.40 (ss_cold) | -13.2 dB (ss_cold) | `make ground-sweep` |
| the board's ground | 0.3 nH, 0.15 ohm | 3.0 nH | 1.14 (ss_cold) | -11.4 dB (ff_hot) | `make ground-sweep` |
| the board's ground | 0.5 nH, 0.25 ohm | 3.0 nH | 1.06 (ss_cold) | -9.5 dB (ff_hot) | `make ground-sweep` |
| the board's ground | 0.7 nH, 0.35 ohm | 3.0 nH | 0.81 (ss_cold) | -8.2 dB (ff_hot) | `make ground-sweep` |
| the board's ground | 1 nH, 0.5 ohm | 3.0 nH | 0.62 (ss_cold) | -7.0 dB (ff_cold) | `make ground-sweep` |

The rows marked "redrawn core" are from the run `make signoff` of this
design (extracted core, capacitance only). The `make ground-sweep` rows come
from that make target on the same design (extracted core, capacitance only,
`doc/ground.rst`). Both use 1 nH and
0.5 ohm in VDD, VDDRF, RFIN and VSSLS, an estimated 150 fF of pad
capacitance at RFIN, S1 and VSSLS, and the source on the board's ground. The
VDDRF decoupling must stay at 30 pF or more for these figures to hold
(`doc/ground.rst`).

## Electrical characteristics

The table is written by `tools/datasheet_table.py` from the values of the
run `signoff run signoff/lorikeet_rx.toml` made by `make signoff` on this
design (SIGNOFF PASS). Min and max
are taken over the five corners, or over the mismatch samples where the row
has them. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot
(1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot (1.08 V, 85 C), with the
kit's matching resistor and capacitor corners. Every RF row simulates the
extracted core (capacitance only) with the DAC, the comparator, the std cells
and the coils as schematics. signoff itself labels such a mixed run "on the
schematic", because some of its blocks are schematics.

<!-- results table: written by tools/datasheet_table.py from a signoff run; do not edit by hand -->
| Figure | Limit | Min | Typ (tt) | Max | Unit | Run | Simulated | Status |
|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz after calibration | at least 11 | 13.71 | 15.15 | 16.09 | dB | `sp`, 5 runs | extracted core | met |
| Noise figure at 2.44 GHz, 50 ohm source | at most 4.5 | 2.17 | 2.595 | 3.18 | dB | `noise`, 5 runs | extracted core | met |
| Worst S11 from 2.40 to 2.4835 GHz | at most -10 | -15.79 | -13.29 | -11.37 | dB | `sp`, 5 runs | extracted core | met |
| Least Rollett K from 0.1 to 10 GHz | at least 1 | 1.597 | 1.76 | 2.093 |  | `sp`, 5 runs | extracted core | met |
| 4 MHz clock cycles from the end of the 2 us supply ramp to calibration done | at most 40 | 23.5 | 23.5 | 23.5 |  | `startup`, 5 runs | extracted core, search co-simulated | met |
| Core current error against 1.5 mA after calibration | at least -8, at most 8 | 0.0418 | 0.0418 | 0.6693 | % | `startup`, 5 runs | extracted core, search co-simulated | met |
| Core current error after calibration, fixed-seed mismatch samples | at least -8, at most 8 | -0.5633 |  | 2.949 | % | `startup`, 10 runs | extracted core, search co-simulated | met |
| Core current error at the reset code, before calibration | printed (stretch) | -1.846 | -1.062 | -1.057 | % | `startup`, 5 runs | extracted core, search co-simulated | printed |
| Supply power after calibration | at most 4 | 2.079 | 2.079 | 2.079 | mW | `startup`, tt | extracted core, search co-simulated | met |
| Transducer gain of a 2.44 GHz tone after start-up, typical corner | at least 11 | 14.57 | 14.57 | 14.57 | dB | `startup`, tt | extracted core, search co-simulated | met |
| Transducer gain of a 2.44 GHz tone after start-up | at least 11 | 13.17 | 14.57 | 15.57 | dB | `startup`, 5 runs | extracted core, search co-simulated | met |
| Model S21 minus transistor S21 at 2.44 GHz | at least -0.5, at most 0.5 | -0.202 | -0.067 | 0.004 | dB | `model`, 5 runs | model against extracted core | met |
| Failures of the self-checking calibration logic bench | at most 0 | 0 | 0 | 0 |  | `sar_tb`, once | RTL in Icarus | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 |  | `sar_tb`, once | RTL in Icarus | met |
| Routing and antenna violations of the calibration logic | at most 0 | 0 | 0 | 0 |  | `sar_flow`, once | routed logic | met |
| Worst setup slack over the slow and fast corners, 5% derate | at least 0 | 9.64 | 9.64 | 9.64 | ns | `sar_flow`, once | routed logic | met |
| Worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.2066 | 0.2066 | 0.2066 | ns | `sar_flow`, once | routed logic | met |
| Noise figure at 2.44 GHz, typical corner | at most 3.5 (stretch) | 2.595 | 2.595 | 2.595 | dB | `noise`, tt | extracted core | met |
| IIP3 from a two-tone transient on the core, typical corner | at least -15 (stretch) | | | | dBm | `iip3` | | not run |
| Replica current rises at every step of the code from 0 to 63 | at least 1 | 1 | 1 | 1 |  | `dac_ramp`, 5 runs | schematic DAC, extracted core | met |
| Replica current rises at every code step, fixed-seed mismatch samples | at least 1 | 1 |  | 1 |  | `dac_ramp`, 10 runs | schematic DAC, extracted core | met |
| Wrong decisions of the comparator at +/-1 mV, both orders | at most 0 | 0 | 0 | 0 |  | `comparator`, 5 runs | schematic | met |
| Wrong decisions of the comparator at +/-1 mV, fixed-seed mismatch samples | at most 0 | 0 |  | 0 |  | `comparator`, 10 runs | schematic | met |
| Trim code after calibration | at least 1, at most 62 | 32 | 32 | 33 |  | `startup`, 5 runs | extracted core, search co-simulated | met |
| Trim code after calibration, fixed-seed mismatch samples | at least 1, at most 62 | 25 |  | 38 |  | `startup`, 10 runs | extracted core, search co-simulated | met |
| CAL_FAIL after a normal start-up | at most 0 | 0 | 0 | 0 |  | `startup`, 5 runs | extracted core, search co-simulated | met |
| CAL_FAIL after a normal start-up, fixed-seed mismatch samples | at most 0 | 0 |  | 0 |  | `startup`, 10 runs | extracted core, search co-simulated | met |
| CAL_FAIL with RST_N released before IREF | at least 1 | 1 | 1 | 1 |  | `startup_iref_late`, tt | extracted core, search co-simulated | met |
| Supply power after calibration with TRACK low, replica and reference copy off | at most 2.1 | 2.079 | 2.079 | 2.079 | mW | `startup`, tt | extracted core, search co-simulated | met |
| Core current error, code found at one end of temperature and supply, held at the opposite end | at least -3, at most 3 | 1.071 | 1.071 | 1.96 | % | `drift`, 5 runs | schematic DAC, extracted core | met |
| Core current error, code held, temperature moved to the other end at the same supply | at least -2, at most 2 (stretch) | -0.5798 | 0.4358 | 1.331 | % | `drift`, 5 runs | schematic DAC, extracted core | met |
| Core current error, code held, supply moved to the other end at the same temperature | at least -2, at most 2 (stretch) | 1.071 | 1.071 | 1.331 | % | `drift`, 5 runs | schematic DAC, extracted core | met |
| Core current 0.6 us after HOLD rises against its held value | at least -0.1, at most 0.1 | 0.01387 | 0.05864 | 0.0666 | % | `hold_edge`, 5 runs | schematic DAC, extracted core | met |
| Least Rollett K from 0.1 to 10 GHz with the package model | at least 1 | 1.335 | 1.464 | 1.721 |  | `sp_package`, 5 runs | extracted core, package model | met |
| S21 at 2.44 GHz after calibration with the package model | at least 11 | 13.94 | 15.39 | 16.43 | dB | `sp_package`, 5 runs | extracted core, package model | met |
| Worst S11 from 2.40 to 2.4835 GHz with the package model | at most -10 | -18.81 | -15.36 | -12.68 | dB | `sp_package`, 5 runs | extracted core, package model | met |
| Least Rollett K from 0.1 to 10 GHz with the package model, Ls at 2.55 nH | at least 1 | 1.395 |  | 1.809 |  | `sp_package`, 5 runs | extracted core, package model | met |
| Least Rollett K from 0.1 to 10 GHz with the package model, Ls at 3.45 nH | at least 1 | 1.279 |  | 1.638 |  | `sp_package`, 5 runs | extracted core, package model | met |
| Model S21 at 2.44 GHz, parameters from block runs, held to the specification's 11 dB | at least 11 | 13.51 | 15.09 | 15.92 | dB | `model`, 5 runs | model against extracted core | met |
| N+ areas outside NWell with a part beyond 20 um of a substrate tie (LU.b), own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| Metal1 gaps under 0.22 um beside a line wider than 0.3 um over a run above 1 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| Metal1 gaps under 0.6 um beside a line wider than 10 um over a run above 10 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| Metal2 to Metal5 gaps under 0.24 um beside a line wider than 0.39 um over a run above 1 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| Metal2 to Metal5 gaps under 0.6 um beside a line wider than 10 um over a run above 10 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| TopMetal2 gaps under 5 um beside a line wider than 5 um over a run above 50 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| Antenna markers of the kit's deck on the drawn core, one thread | at most 0 | 0 | 0 | 0 |  | `layout_antenna`, once | drawn core | met |
<!-- end of results table -->

Notes on the table:

- The `sp` and `noise` benches choose the trim code with a DC search that
  decides REP against REF ideally, so they need no clock. The `startup`
  rows use the real comparator and the co-simulated search.
- The transient gain of `startup` reads about 0.4 dB below S21, because gear
  integration damps the tone at about 30 steps a period.
- The supply power excludes the calibration logic, which draws no current in
  ngspice's co-simulation. The routed logic draws 13.5 uW at 4 MHz during a
  calibration (see Area and logic).
- The IIP3 row is not run in CI. `make iip3` gave -14.20 dBm at tt on the
  core drawn before the RF layout (see Linearity).
- ngspice has no periodic noise analysis, so the noise figure is that of the
  calibrated amplifier with its clock stopped. After DONE the comparator is
  clocked again only while TRACK is high.
- The RF benches search with the sense on and then measure with it off
  (HOLD high), as a packet is received. The `startup` rows after DONE are
  taken with TRACK low, so with the sense off.

## Calibration sequence and timing

After RST_N rises, `sar_cal` synchronises the reset for 2 cycles and waits
4 cycles for the bias network to settle. It then decides one bit every
3 cycles, from the MSB down. The trial code is applied 2.5 cycles before a
rising CLK edge fires the comparator with EN high, and DEC is read on the
falling edge that follows. REP above REF means that the replica current is
low, so the trial bit stays. DONE then rises and EN stays low. With TRACK
low, HOLD rises with DONE and switches off the sense supply of Rrep and
Rref, so the replica and the reference copy draw nothing while packets are
received. The core current is then 0.9% higher than with the sense on,
because the replica's 150 uA no longer flows in Ls, and Rrep is about 1%
longer than Rref, so the held current, not the sensed one, lands within half
an LSB of 1.5 mA. Without a clock the search holds its reset code, 32.

| Phase | Cycles |
|---|---|
| Reset synchroniser | 2 |
| Bias settling | 4 |
| Six decisions, 3 cycles each | 18 |
| DONE | 1 |

![Calibration at tt](calibration.png)

The start-up transient above is the `startup` bench at tt from the `make signoff` run of the results table
(extracted core, search co-simulated, made by `make plots`). The supplies
ramp in 2 us, RST_N is released at 2.1 us, and a -40 dBm tone is applied for
the last 36 ns.

`make clock-range` runs the same bench at tt with the clock at 8, 4 and
2 MHz. It was run on the extracted core drawn before the RF layout and was
not rerun on the redrawn core:

| Clock | Cycles after the ramp | Final code | Core current error |
|---|---|---|---|
| 8 MHz | 24.5 | 34 | -0.16% |
| 4 MHz | 23.5 | 34 | -0.19% |
| 2 MHz | 23.5 | 34 | -0.20% |

The search settles on the same code at all three rates. On the current
bias chain, `startup` at ss_hot with an 8 MHz clock gave code 33 and
+0.23%, against code 33 and +0.16% at 4 MHz (extracted core, a run outside
CI). `bias_error_precal` depends on the clock, because its window comes
sooner after the ramp at 8 MHz (-4.15% against -1.43% there). RST_N is released
100 ns after the ramp at every rate, which at 8 MHz misses one falling edge,
so the count there is one cycle longer.

## Drift, tracking and power after calibration

With TRACK low the code is held, and the bias chain from IREF to VB1 gives
the same current for a given code at any supply and temperature. The
`drift` bench finds the code at each end of temperature (-20 and 85 C) and
supply (1.08 and 1.32 V) with the corner's process, holds it with the sense
off, and runs it at the other ends. Each figure is the worst error of the
held core current against 1.5 mA, quantization included (CI run, extracted
core):

| Corners (process) | Codes found (-20 C 1.08 V, -20 C 1.32 V, 85 C 1.08 V, 85 C 1.32 V) | Temperature alone | Supply alone | Joint | Joint before the cascoded bias |
|---|---|---|---|---|---|
| tt | 33, 32, 33, 32 | +0.44% | +1.07% | +1.07% | +6.46% |
| ss_cold, ss_hot (ss) | 32, 31, 33, 31 | -0.58% | +1.22% | +1.51% | +5.82% |
| ff_cold, ff_hot (ff) | 34, 33, 33, 32 | +1.33% | +1.33% | +1.96% | +7.77% |

The bench sets supply and temperature itself, so the two corners of one
process give the same figures. The last column is the same bench on the
bias chain before its mirrors were cascoded.

The row `drift_joint` holds the joint figure within 3% at every corner. A
code found anywhere in the range therefore keeps the current within 2% of
1.5 mA everywhere else in it, and you need not recalibrate for drift. To
hold it within 1% of what the search found, recalibrate (RST_N low for one
clock period) after the supply has moved by more than 0.1 V or the
temperature by more than 50 C, or hold TRACK high between packets. The
causes and the headroom are in `doc/drift.rst`.

While TRACK is high after DONE, the logic switches the sense on, waits
7.5 cycles for the replica, compares once every 4 cycles and moves the code
by one LSB at a time, about 1 LSB/us at 4 MHz in either direction. It tries
the code above its trim for one comparison in five, so while tracking the
current sits on the trim code or one LSB above it. When TRACK falls, the code
returns to the trim and freezes within 3 cycles. Each edge of HOLD kicks VB2
by about 60 mV through the reference copy's cascode, and the core current
settles within 0.1% about 0.45 us after HOLD rises (row `hold_settling`,
bench `hold_edge`, CI run). Leave 3 cycles and then 0.6 us after TRACK falls
before a packet starts. The sequence is in `doc/tracking.rst`.

`make tracking` (outside CI, extracted core, search co-simulated)
calibrates at 1.08 V, raises TRACK at 9 us, steps VDD, VDDRF and the host's
supply to 1.32 V in 1 us at 13 us, drops TRACK at 26 us and reads the held
current after that. `tracking_frozen` does the same with TRACK low:

| Run | Corner | Code at DONE | Code at the end | Held error before the step | Held error after the step | Code steps with TRACK low |
|---|---|---|---|---|---|---|
| `tracking` | tt | 33 | 32 | -0.01% | +0.29% | 0 |
| `tracking` | ss_cold | 32 | 31 | +0.06% | +0.25% | 0 |
| `tracking_frozen` | tt | 33 | 33 | -0.05% | +0.91% | 0 |
| `tracking_frozen` | ss_cold | 32 | 32 | -0.06% | +0.87% | 0 |

![Tracking a supply step at tt](tracking.png)

The plot is made by `make tracking` (`tools/plot_tracking.py`) from its tt
runs, with the core current averaged over 100 ns. While TRACK is high the
sense is on and the current sits 0.9% below its held value.

With TRACK high the current ends within 0.3% of 1.5 mA, inside the 1% aim.
When the sense came back on at 1.08 V, the trim did not move
(`restore_shift_lsb` 0, the code held longest before the step). Each run
took about 3.5 CPU-minutes. A downward step, a temperature ramp and the fast
corners were not run.

With the sense off after calibration, the macro draws 2.079 mW at tt
and 1.2 V (row `power_hold`, at most 2.1 mW, from `startup` in the CI run).
The replica and the reference copy drew about 0.30 mA from VDD before they
could be switched off, when the same row read 2.41 mW. CAL_FAIL stays
low in every normal start-up at the five corners and in the ten mismatch
samples (rows `cal_fail_startup` and `cal_fail_startup_mismatch`).

## IREF accuracy

The calibration makes the core current ten times the replica's, and the
replica follows IREF, so an error of IREF passes one for one to the core
current. `make iref-accuracy` runs `startup` at tt with IREF at 144.75, 150
and 155.25 uA. It was run on the extracted core drawn before the RF layout
and was not rerun on the redrawn core:

| IREF | Core current error against 1.5 mA | Against ten times IREF | Code |
|---|---|---|---|
| 144.75 uA (-3.5%) | -3.48% | +0.02% | 34 |
| 150 uA | -0.19% | -0.19% | 34 |
| 155.25 uA (+3.5%) | +3.71% | +0.21% | 35 |

With IREF 10% off, `signoff sim signoff/lorikeet_rx.toml startup --corner
tt --samples 0 --at iref_final=135u,150u,165u` gave -10.2% at 135 uA and
+9.9% at 165 uA against 1.5 mA, and -0.26% and -0.06% against ten times
IREF. That run exits with a missed `bias_error` row, as it should.

The core current must stay within 8% of 1.5 mA. The calibrated error
against ten times IREF reached -2.57% to +4.58% over the mismatch runs
(10 samples each, at tt in CI and at ss_cold and ff_hot by `make
mismatch-ss-cold` and `make mismatch-ff-hot`, all on the core drawn before
the RF layout). IREF may then be 3.27% high
or 5.57% low, so your IREF must be accurate to +/-3%. The draws of `make
model-calibration` (see Behavioural model) show that even an exact IREF
leaves about three parts in a thousand outside 8%.

## Linearity

`make iip3` runs a two-tone transient on the extracted core at tt. It was
run on the core drawn before the RF layout and was not rerun on the redrawn
core. It uses two
tones of equal available power at 2.440 and 2.441 GHz from 50 ohm into a
50 ohm load, at -45 and -35 dBm a tone. It gave an IIP3 of -14.20 dBm at the
lower level and -14.54 dBm at the higher one, with an IM3 slope of 3.05 and
a two-tone gain of 16.79 dB. That meets the specification's stretch limit of
-15 dBm. The run takes 23 CPU-minutes, so CI does not judge the stretch row
`iip3`, which stays in `signoff/pending` with this result. The setup and the
integration error are in `doc/iip3.rst`.

The model gives -7.08 dBm at tt (`make model-iip3`), 7 dB above the
transistors. Its only nonlinearity is the cubic term of M1 and M2 (from a DC
sweep of one unit), so it leaves out the second-order products that mix
through the networks. On the transistors, tones 40 MHz apart read 3.4 dB
higher than tones 1 MHz apart, which points at the difference frequency,
though that cause has not been isolated. Use the transistor figure for
linearity.

## Layout and wire resistance

The core is an RF layout (`doc/layout.rst`). Its nine 57.7 um MIM plates
(C0, four C3 plates and four decoupling plates) form a 3 x 3 block whose
Metal5 bottom plates are the VSS sheet, with the VSS pin at its centre. The
signal runs along the block's north edge: M1's array with C2 and RB1, C4,
M2's row with C3's plates below it, then C5 and C6 at RFOUT. M1r sits
common-centroid in M1's array with a dummy at each row end, M2r has a dummy
beside it, and REP and REF are sensed at the heads of Rrep and Rref.

CI extracts the core with capacitance only. `make rc-check` extracts it with
wire resistance too and judges the RF rows on that netlist at five corners
(`signoff/offline/lna_core_rc.toml`). On this design every RF row was met
there except NF at ss_cold, which gave no value, because ngspice printed
-nan for the integrated noise of one extracted VSS wire resistor with the
sense supply off (SIGNOFF FAIL, listed in `signoff/pending`). Each cell gives
the capacitance-only figure, then the rc figure:

| Corner | S21 (dB) | NF (dB) | Worst S11 (dB) | Least K | Trim code | Held current (mA) | Crossing current (mA) |
|---|---|---|---|---|---|---|---|
| tt | 15.16 / 14.80 | 2.60 / 2.73 | -13.3 / -13.8 | 1.76 / 1.94 | 32 / 35 | 1.497 / 1.504 | 1.4921 / 1.4920 |
| ss_cold | 15.75 / 15.41 | 2.17 / no value | -12.3 / -12.6 | 1.60 / 1.76 | 32 / 35 | 1.498 / 1.504 | 1.4900 / 1.4900 |
| ss_hot | 13.83 / 13.47 | 3.13 / 3.29 | -15.8 / -16.2 | 1.93 / 2.13 | 33 / 35 | 1.501 / 1.501 | 1.4918 / 1.4919 |
| ff_cold | 16.09 / 15.69 | 2.20 / 2.32 | -11.4 / -12.0 | 1.70 / 1.87 | 33 / 35 | 1.508 / 1.503 | 1.4939 / 1.4937 |
| ff_hot | 13.71 / 13.33 | 3.18 / 3.34 | -14.5 / -15.2 | 2.09 / 2.31 | 33 / 36 | 1.500 / 1.508 | 1.4954 / 1.4954 |

The crossing current is the core current interpolated to REP = REF between
the trim code and its neighbour. The two extractions agree on it within
0.02% at every corner, so wire resistance does not move the calibrated
current (`doc/rc_check.rst`).

The effective resistance from a pin to its devices, all tied, is 1.08 ohm on
G1 and 1.25 ohm from C4 to M2's gates, at most 0.74 ohm on every other RF
path, and at most 0.36 ohm from the VSS pin to any MIM plate or tie ring
(`tools/net_resistance.py` on the same rc netlist). Every DC path carries
half of the kit's current limit at 105 C or less (`doc/layout.rst`).

The kit's antenna deck finds no marker on the core (bench `layout_antenna`
in the CI run). The kit's density deck, run on the core alone, gives these
global densities against the maxima. The minimum densities are met by the
chip's fill, not by the macro, so you must fill round the macro as for any
block.

| Layer | Density on the core | Maximum |
|---|---|---|
| Metal1 to Metal4 | 1.8% to 7.7% | 60% |
| Metal5 | 59.2% | 60% |
| TopMetal1 | 56.3% | 70% |
| TopMetal2 | 2.5% | 70% |
| Activ | 4.5% | 55% |

Metal5 has 0.8 points of margin, so do not route the chip's Metal5 over the
core.

## Area and logic

| Item | Figure | Source |
|---|---|---|
| Drawn core `lna_core` | 272.7 um x 260.5 um, 71,038 um2 | `layout/lna_core.py`, `make layout`, area from signoff's LVS |
| Core wiring capacitance | 1,312 fF | capacitance-only extraction by signoff (`make signoff`) |
| Calibration logic, cells | 336 cells, 4,518 um2 of cell area | `make flow` (routed) |
| Calibration logic, block | 135 um x 135 um, set by the kit's power ring | `make flow` |
| Logic power at 4 MHz during a calibration | 13.5 uW | `make flow`, typical Liberty, 0.15 toggles a cycle on every net |

The coils Lg, Ls, L1 and Ld are off the core. The logic goes through the
kit's stock OpenROAD flow with the slow and fast Liberty corners and a 5%
derate, constrained at 8 MHz. In the CI run (bench `sar_flow`, routed logic)
it routes with no violation, with a worst setup slack of 9.64 ns and a worst
hold slack of 0.207 ns (`doc/sar_flow.rst`).

![The drawn core](lna_core_layout.png)

## Behavioural model

`model/lorikeet_rx.va` is a small-signal two-port of the calibrated
amplifier in Verilog-A, for system simulation. It holds the input network,
M1 and M2 with their capacitances and a cubic term each, the interstage and
output networks, and an equivalent input noise pair with its correlation.
Compile it with `openvaf model/lorikeet_rx.va -o build/lorikeet_rx.osdi`,
load the OSDI file in ngspice, and instantiate it as `nlna rfin rfout 0 lna`
with the parameter card that the `model` bench writes for a corner
(`model_params.spice`). Every parameter comes from block runs at that
corner, and none from the amplifier's S21. The equations and the source of
each parameter are in `doc/model.rst`.

The model's S21 at 2.44 GHz lies within -0.305 to -0.078 dB of the
redrawn extracted core's at the five corners (bench `model`, `signoff sim`
at five corners, row `model_s21`). Its NF reads about
0.06 dB above the transistors', and its worst S11 within 0.5 dB. It holds no
large-signal behaviour, so its figures above about -25 dBm of input are not
the amplifier's.

![Model against the transistors](model.png)

`make model-calibration`, run on the core drawn before the RF layout and not
rerun, draws the calibrated core current 10,000 times at
tt from the spreads that block runs give (M1r against M1 2.53%, Rrep against
Rref 0.74%, the DAC mirror 0.31%, the comparator's offset 0.11%, each a
sigma), with the DAC's LSB (0.66%) and the search's rounding. The calibrated
current has a sigma of 2.69%, and 30 draws in 10,000 (0.30%) fall outside
8%. The replica's and the sense resistors' terms are above their planned
budgets of 2.4% and 0.3%, so expect about three parts in a thousand to miss
the 8% bias row with an exact IREF.

## Curves

![S-parameters at five corners](sparams.png)

![Noise figure at five corners](nf.png)

The plots are made by `make plots` (`tools/plot_datasheet.py`) from the CI
run `signoff run signoff/lorikeet_rx.toml`, on the extracted core.
