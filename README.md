# lorikeet-rx

lorikeet-rx is a 2.4 GHz low-noise amplifier hard macro for IHP SG13G2
(sg13_lv MOS, 1.08 to 1.32 V, -20 to 85 C). Two common-source stages, M1 and
M2, are stacked on one DC current of 1.5 mA, so the second stage costs no
extra current. At power-up the macro calibrates its own bias. A 1:10 replica
of the stack is compared against a reference current from the host, and a
successive-approximation search sets a 6-bit current DAC, so that gain and
noise figure hold across process, supply and temperature. After calibration
the code is held with the replica switched off, and the cascoded bias chain
keeps the current within 2% of its target over the whole supply and
temperature range. On request (TRACK) the search keeps following drift one
LSB at a time, and CAL_FAIL tells the host when the trim range has run out.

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

Lg, Ls, L1 and Ld are off the core. They are modelled as lumped coils with a
Q of 10 at 2.44 GHz, whose series resistance is also their DC resistance.
Ls returns on its own ground pin, VSSLS, so that the input loop closes on
the source's ground (`doc/ground.rst`).
M1, its replica M1r and the mirror diode MB are separate instances of one
unit (w = 2 um, l = 0.3 um), whose length comes from the sizing table in
`doc/m1_sizing.rst`. M1r's sources share S1 with M1, so the replica sees
M1's gate-source voltage whatever the poly corner. The core (`lna_core`) is
drawn by `layout/lna_core.py` as an RF layout (`doc/layout.rst`). The signal
runs along the north edge of a block of nine MIM plates, whose Metal5 bottom
plates form the VSS sheet, and the RF nets run wide on the top metals with
distributed via arrays, so that no RF path has more than 1.3 ohm from its
pin to its devices. Every row below simulates the core's extracted netlist
(capacitance only), and `make rc-check` repeats the RF rows outside CI with
wire resistance extracted as well. The DAC, the comparator and the std cells
stay schematics.

![The drawn core](doc/lna_core_layout.png)

## Results

The table below is written by `tools/datasheet_table.py` from the values of
`signoff run signoff/lorikeet_rx.toml` as `make signoff` runs it on this
design (SIGNOFF PASS). The core is its extracted layout (capacitance only); the DAC, the
comparator, the std cells and the off-core coils are schematics, and the
search runs in Icarus. Min and max are over the corners tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and
ff_hot (1.08 V, 85 C), or over the 10 mismatch samples at tt where a row has
them. The datasheet (`doc/datasheet.md`) carries the same table.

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

`signoff run signoff/lna_core.toml` in the same run passes the drawn core:
DRC clean, LVS match, core_s21 from 13.71 dB (ff_hot) to 16.09 dB (ff_cold)
with its own trim search, and the planted layout fault caught. The core is
272.7 x 260.5 um (71,038 um2) with 1,312 fF of extracted wiring capacitance,
and the kit's antenna deck finds no marker on it (row `layout_antenna`). The planted faults
of `signoff/lorikeet_rx.toml` are caught as well: the VB2 resistor a tenth
long (row `s21`), L1 typed in pH (row `model_gain`, on the model's S21),
the inverted decision in the logic (row `logic_bench`) and CAL_FAIL tied low
(row `cal_fail_iref_late`).

### Wire resistance

CI extracts the core with capacitance only. `make rc-check` (outside CI,
`doc/rc_check.rst`) extracts it with wire resistance as well, judges the
specification's RF rows on that netlist at the five corners with
`signoff run signoff/offline/lna_core_rc.toml`, and compares it with the
capacitance-only run. Each cell gives c / rc (extracted core; the DAC, the
comparator, the std cells and the coils as schematics), from `make rc-check`
on this design. That run ended SIGNOFF FAIL on one figure: NF at ss_cold
gave no value with wire resistance, because ngspice printed -nan for the
integrated noise of one extracted VSS wire resistor with the sense supply
off (`doc/failures.rst`, listed in `signoff/pending`). Every other RF row was
met. The held current is the core current with HOLD high:

| Corner | S21 (dB) | NF (dB) | Worst S11 (dB) | Least K | Trim code | Held current (mA) | Crossing current (mA) |
|---|---|---|---|---|---|---|---|
| tt | 15.16 / 14.80 | 2.60 / 2.73 | -13.3 / -13.8 | 1.76 / 1.94 | 32 / 35 | 1.497 / 1.504 | 1.4921 / 1.4920 |
| ss_cold | 15.75 / 15.41 | 2.17 / no value | -12.3 / -12.6 | 1.60 / 1.76 | 32 / 35 | 1.498 / 1.504 | 1.4900 / 1.4900 |
| ss_hot | 13.83 / 13.47 | 3.13 / 3.29 | -15.8 / -16.2 | 1.93 / 2.13 | 33 / 35 | 1.501 / 1.501 | 1.4918 / 1.4919 |
| ff_cold | 16.09 / 15.69 | 2.20 / 2.32 | -11.4 / -12.0 | 1.70 / 1.87 | 33 / 35 | 1.508 / 1.503 | 1.4939 / 1.4937 |
| ff_hot | 13.71 / 13.33 | 3.18 / 3.34 | -14.5 / -15.2 | 2.09 / 2.31 | 33 / 36 | 1.500 / 1.508 | 1.4954 / 1.4954 |

At tt and ff_hot, rc lies 0.38 dB below c in S21 (aim within 0.5 dB) and
0.15 to 0.17 dB above it in NF (aim within 0.3 dB). The crossing current is
the core current interpolated to REP = REF between the trim code and its
neighbour. With resistance the search still ends 2 or 3 codes higher, but the
crossing currents of the two extractions agree within 0.02% at every corner
(aim 0.2%), because Rref and Rrep are joined alike and the replica's S2R and
S2RD wiring is wide (`doc/failures.rst`). `tools/net_resistance.py` gives
the effective resistance of each path on the same rc netlist, with the device
terminals of each end tied:

| Path | Ohms | Aim |
|---|---|---|
| G1 pin to M1's gates, C2 to M1's gates | 1.08, 1.28 | 1.5 |
| C4 to M2's gates (g2) | 1.25 | 1.5 |
| S1, D1, S2 and D2 pins to their devices | 0.64, 0.60, 0.33, 0.39 | 1 |
| C4 to M1's drains, C5 to M2's drains, C3 to M2's sources, C5 to C6 | 0.74, 0.48, 0.31, 0.16 | 1 |
| RFIN and PADG pins to C0, RFOUT pin to C5 and C6 | 0.00, 0.09, 0.04 | 1 |
| VSS pin to the worst MIM plate, to M1's ties, to M2's ties | 0.20, 0.36, 0.26 | 0.5 |
| Sense wiring in series with Rref and with Rrep | 36.04, 36.01 | equal |
| RDR to M2r's sources (S2R), RDR to M1r's drains (S2RD) | 3.01, 3.08 | |

### Run time

The host is an 8-core AMD EPYC virtual machine (`lscpu` gives no more
detail). CPU time is user plus system from `/usr/bin/time`. Each bench was
run at tt with `signoff sim signoff/lorikeet_rx.toml BENCH --corner tt
--samples 0`, two benches at a time, on this design and on the design before
the cascoded bias chain and the sense supply switch (`05554ae`):

| Bench | Before (CPU-s) | This design (CPU-s) | Runs in CI |
|---|---|---|---|
| `startup` | 105.9 | 101.8 | 15 (5 corners and 10 samples) |
| `startup_iref_late` | not in CI | 98.0 | 2 (tt, and the CAL_FAIL fault at tt) |
| `drift` | new | 31.5 | 5 |
| `hold_edge` | new | 32.9 | 5 |
| `dac_ramp` | 37.5 | 88.1 | 15 |
| `sp` | 28.1 | 30.7 | 10 (5 and the VB2 fault's 5) |
| `noise` | 26.8 | 26.3 | 5 |
| `sp_package` | 87.5 | 97.2 | 15 (three Ls values at 5 corners) |
| `model` | 51.3 | 53.7 | 10 (5 and the L1 fault's 5) |
| `comparator` | 5.6 | 5.8 | 15 |
| `sar_flow` | not measured | 145 | 1 |

`dac_ramp` takes more than twice as long, because the cascoded DAC adds
nodes that the DC sweep must settle at every code. `drift` and `hold_edge`
add about 5.4 CPU-minutes at five corners, and the IREF-late bench and its
fault about 3.3. `make tracking` (outside CI) takes about 3.5 CPU-minutes a
run.

`make signoff` on this design took 90.5 CPU-minutes and 13.5 minutes of
wall time on this host, with both configurations SIGNOFF PASS (75.2 and
13.6 before). The tables of this page come from that run. The whole CI run
on a clean clone of this design (`.ci/run` of commit `f610978`, empty HOME,
CI=true, the machine otherwise idle) took 92.5 CPU-minutes (5,494 s user
and 55 s system) and 14.7 minutes on 8 cores, with 364 tests passed and
SIGNOFF PASS for `signoff/lna_core.toml` and `signoff/lorikeet_rx.toml`
(41 of 41 rows, 4 of 4 faults). That is under the 150 CPU-minutes that keep
CI within two hours on a 2-core host and under the 30-minute aim, and its
figures equal those of the `make signoff` run. Before this design it took
72.9 CPU-minutes and 14.5 minutes. A last CI run on a clean clone of
`a8cd25d`, whose only change is shared code in the two start-up post
scripts, passed the same way with the same figures, in 114.3 CPU-minutes
(6,792 s user and 68 s system) and 18.3 minutes. Nothing else of this
project ran beside it, so the 24% more CPU reflects the host's speed at that
time, most likely, since it varies by up to two times between hosts of one kind.

Each bench's `minutes` in `signoff/lorikeet_rx.toml` is at least three times
its longest wall time in the two `make signoff` runs on this design, with eight runs at once,
and the comment beside it records that wall time. A whole-circuit transient
gets at least 20 minutes.

Every row at tt before and after, from the `make signoff` runs of the two
designs:

| Row | Before | After | Change |
|---|---|---|---|
| `s21` | 15.153 dB | 15.155 dB | +0.002 dB |
| `nf` | 2.547 dB | 2.595 dB | +0.048 dB |
| `s11` | -13.408 dB | -13.289 dB | +0.119 dB |
| `rollett_k` | 1.763 | 1.760 | -0.003 |
| `cal_cycles` | 23.502 | 23.502 | 0 |
| `bias_error` | +0.4434% | +0.0418% | -0.40% |
| `bias_error_precal` | -1.5456% | -1.0617% | +0.48% |
| `power` | 2.4111 mW | 2.0789 mW | -0.332 mW |
| `function_tt`, `function` (tone gain) | 14.571 dB | 14.573 dB | +0.002 dB |
| `final_code` | 35 | 32 | -3 |
| `model_s21` | -0.064 dB | -0.067 dB | -0.003 dB |
| `model_gain` | 15.089 dB | 15.088 dB | -0.001 dB |
| `rollett_k_package` | 1.4904 | 1.4643 | -0.026 |
| `s21_package` | 15.382 dB | 15.387 dB | +0.005 dB |
| `s11_package` | -15.637 dB | -15.359 dB | +0.278 dB |
| `bias_error_mismatch` (10 samples) | -0.72% to +3.44% | -0.56% to +2.95% | same seeds |
| `final_code_mismatch` (10 samples) | 31 to 42 | 25 to 38 | same seeds |
| `drift_joint` | +6.46% | +1.07% | -5.39% |
| new rows | | `cal_fail_startup` 0, `cal_fail_iref_late` 1, `power_hold` 2.079 mW, `hold_settling` in the table above | |
| logic, layout and antenna rows | as before | as before | 0 |

The RF rows are now measured with the sense off, as a packet is received.
The core then carries 0.9% more current than with the sense on at the same
code, and Rrep is about 1% longer so that the held current is centred. NF
rises by 0.05 dB and S11 by 0.12 dB; their cause was not isolated. The base current
of the DAC is 128 units instead of 110, so the code lands at 32 or 33 at
every corner instead of 30 to 40. The "before" drift figure is the `drift`
bench on the earlier bias chain.

### Runs outside CI

These runs are outside CI. Those marked "earlier core" were made on the
core drawn before the RF layout and were not rerun on the redrawn one.

| Run | Result | Record |
|---|---|---|
| `make rc-check` | every RF row met with wire resistance except NF at ss_cold, which gave no value (-nan, listed in `signoff/pending`); crossing currents of c and rc within 0.02%, table above; 54.5 CPU-minutes | `doc/rc_check.rst`, this page |
| `make decap-ac` | VDDRF decoupling 42.1 pF and 0.36 ohm at 0.55 GHz, 40.3 pF and 0.35 ohm at 2.44 GHz (c), 0.47 ohm at 2.44 GHz (rc) | `doc/layout.rst` |
| `make ground-sweep` | load on the board's ground: K at least 1.059 up to 0.5 nH in VSS at five corners, 0.3 nH kept as the limit (S22 -11.4 dB); 38.7 CPU-minutes | `doc/ground.rst` |
| `make draw-ss-hot-1304` | the start-up draw that stopped now runs through: -1.04%, code 40, 23.5 cycles | `doc/failures.rst` |
| `make iip3` | earlier core: IIP3 -14.20 dBm at tt, IM3 slope 3.05 (stretch limit -15 dBm) | `doc/iip3.rst` |
| `make mismatch-ss-cold` | this design: 10 samples at ss_cold, -0.90% to +2.98%, codes 24 to 38 (with `-j 2`) | this page |
| `make mismatch-ff-hot` | earlier core: 10 samples at ff_hot, -2.57% to +3.48%, codes 27 to 40 | this page |
| `make clock-range` | earlier core: same code 34 at 2, 4 and 8 MHz, 23.5 to 24.5 cycles | `doc/datasheet.md` |
| `make iref-accuracy` | earlier core: -3.48% and +3.71% for IREF 3.5% low and high | `doc/datasheet.md` |
| `make model-iip3` | earlier core: model IIP3 -7.08 dBm at tt, 7 dB above the transistors | `doc/model.rst` |
| `make model-calibration` | earlier core: model, 10,000 draws at tt, sigma 2.69%, 0.30% outside 8% | `doc/model.rst` |
| `make crossings` | earlier core: every limit met at nine crossings | `doc/crossings.rst` |
| `make input-network` | earlier core: built network within 0.03 dB NF of the conventional one | `doc/input_network.rst` |
| `make tracking` | calibrated at 1.08 V, then 1.32 V: +0.29% (tt) and +0.25% (ss_cold) held after tracking, +0.91% and +0.87% with TRACK low and the code unmoved; 3.5 CPU-minutes a run | `doc/datasheet.md` |

Beyond CI's ten samples at tt, these start-up draws were run on this design
(extracted core, search co-simulated). `make draw-ss-hot-1304` runs the
ss_hot draw with ngspice seed 1304, which stopped before M1r and M2r lost
`rfmode` (`doc/failures.rst`), and `signoff sim signoff/lorikeet_rx.toml
startup --corner ss_hot,ff_cold --samples 3 --seed 13 -j 4` the others:

| Corner | Seed | Core current error | Code | Cycles |
|---|---|---|---|---|
| ss_hot | 1304 | -1.04% | 40 | 23.5 |
| ss_hot | 130001, 130002, 130003 | -1.89%, +0.54%, +1.53% | 30, 44, 44 | 23.5 |
| ff_cold | 130001, 130002, 130003 | -2.65%, +0.51%, +1.45% | 20, 37, 37 | 23.5 |

Every draw ran through. On the branch that mended the stop, before the
decoupling was redrawn, seeds 11 and 12 at ss_hot gave +4.24% and -1.55%.

The two mismatch runs were made with `signoff sim signoff/lorikeet_rx.toml
startup --corner ss_cold --samples 10 -j 2 --out build/mismatch-ss-cold`,
the make target's command with two cores in place of four, and the same at
ff_hot.

The `sp` and `noise` benches choose the trim code with a DC search that uses
an ideal decision on REP against REF, so they need no clock. The `startup`
rows use the real comparator and the co-simulated search. The transient gain
reads about 0.4 dB below S21, because gear integration damps the tone at
about 30 steps a period (`doc/failures.rst`). The schematic alone, which
carries no estimated wire loads, misses S11 (-6.9 dB at ff_cold on the
earlier core), so every RF row is judged on the extraction.

![S21, S11 and S22 of the extracted core at the five corners](doc/sparams.png)

The plot is made by `make plots` from the `make signoff` run above (extracted core,
bench `sp`). The datasheet holds the other curves.

The one row that CI does not judge is the stretch row `iip3`, whose
two-tone bench takes 23 CPU-minutes; it is listed in `signoff/pending` with
its result from `make iip3`. `signoff/pending` also lists the parts not
built yet (the gain-step mode, the `p1db` bench, the drawn DAC and
comparator with their configurations and layout fault, and the assembled
macro) and the NF at ss_cold that `make rc-check` could not measure. These
aims are not met and are recorded in
`doc/failures.rst`: the redrawn core's S21 sits 1.4 to 1.7 dB below the
earlier core's, because the wide RF metal's capacitance pulls the
interstage and output tanks below the band, and a shorter L1 that wins the
gain back costs as much in K. NF sat 0.36 dB above NFmin at tt on the
earlier core (aim 0.3 dB).

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | bias, DAC, replica, comparator, logic |
| VDDRF | supply | same as VDD | top of Ld, decoupled on the core by 42 pF (20 pF MIM, 22 pF thin-oxide NMOS) |
| VSS | ground | 0 | the macro's ground, tied to the substrate, and the return of RFOUT's load |
| VSSLS | ground | 0 | bottom of Ls alone, bonded to the board's ground beside the RF source |
| RFIN | input | 50 ohm | antenna filter side, DC-blocked by C0 |
| RFOUT | output | 50 ohm | mixer side, from the tap of C5 and C6 |
| IREF | input | 150 uA sourced into a diode at 0.54 to 0.68 V | calibration and DAC reference |
| CLK | input | 4 MHz CMOS | search and comparator clock |
| RST_N | input | CMOS, active low | asynchronous reset |
| TRACK | input | CMOS, asynchronous | high after DONE: the code follows drift; low: the code is frozen and the sense is off |
| DONE | output | CMOS | high once the bias is calibrated |
| CAL_FAIL | output | CMOS | high after DONE while the trim code sits at 0 or 63 |

The host must apply IREF no earlier than VDD, and must release RST_N only
after both the supply and IREF have settled. The search cannot see IREF, and
a search run without it ends near code 0 or 63, which leaves the core
current far from its target until the next reset. CAL_FAIL then rises with
DONE (row `cal_fail_iref_late` on the bench `startup_iref_late`). The IREF
pin sits at 0.54 V (ff_cold) to 0.68 V (ss_hot), 0.684 V with IREF at
154.5 uA, so the host's source needs a compliance of at least VDD - 0.39 V. The benches
feed it from a cascoded PMOS mirror on the host's supply
(`benches/host_iref.spice`), which holds 150 uA within 0.2% up to 0.70 V at
1.08 V.

The calibration makes the core current ten times the replica's, and the
replica follows IREF, so an error of IREF passes one for one to the core
current. The core current must stay within 8% of 1.5 mA, and the calibrated
error reached -2.57% to +4.58% over the mismatch runs above (the ss_cold
extreme on the earlier core; this design gave -0.90% to +2.98% there), so
IREF must be accurate to +/-3% (`doc/datasheet.md`).

## Calibration

After RST_N rises, `sar_cal` synchronises the reset for 2 cycles and waits 4
cycles for the bias network. It then decides one bit in every 3 cycles, from
the MSB down. The trial code is applied 2.5 cycles before a rising CLK edge
fires the comparator with EN high, and DEC is read on the falling edge that
follows. REP above REF means that the replica current is low, so the trial
bit stays. DONE then rises and EN stays low. With TRACK low, HOLD rises with
DONE and switches off the sense supply of Rrep and Rref, so the replica and
the reference copy draw nothing and the comparator is not clocked. Rrep is
about 1% longer than Rref, because the core draws 0.9% more with the
replica off, so the held current lands within half an LSB of 1.5 mA.
Without a clock the search holds code 32.

While TRACK is high after DONE, the sense is on and the logic compares once
every 4 cycles, moving the code by one LSB at a time (about 1 LSB/us at
4 MHz). When TRACK falls, the code freezes within 3 cycles, and the core
current settles within 0.1% 0.6 us after that (row `hold_settling`), so a
packet may start 3 cycles and 0.6 us after TRACK falls. The sequence and
the logic's checks are in `doc/tracking.rst`, and the drift with the code
held, with advice on when to recalibrate, in `doc/drift.rst`.

## Using the project

The project needs these tools on the PATH: `signoff` (the sign-off command,
installed on the design machines), ngspice 45 with its XSPICE code models
and `ivlng.so`, Icarus Verilog 13, KLayout, Magic and netgen (which
`signoff` runs for DRC, LVS and extraction), OpenVAF (the model), OpenROAD,
Yosys and OpenROAD-flow-scripts under `FLOW_HOME` (the logic's flow), Python 3
and the IHP SG13G2 PDK under `PDK_ROOT`. The make targets install the Python packages first (numpy,
scikit-rf, matplotlib, pytest, gdstk, klayout), compile the search and draw
the core. This one runs the main job, the whole-circuit start-up at tt:

```
make startup
```

This one passes the tests (unit tests of the measurement code and the rule
script, the search's testbench, then `signoff run` on every configuration in
`signoff/`):

```
make check
```

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `make sp` and `make noise` run one RF bench at tt while
you work, and `make layout` draws the core into `build/gds/lna_core.gds`.
`make flow` runs the logic's flow alone. The runs outside CI are listed under
Results.

## Files

| Path | Contents |
|---|---|
| `spice/lna_core.spice` | M1, M2, the input, interstage and output networks, the VDDRF decoupling, the replica, Rrep and Rref |
| `spice/bias_dac.spice` | IREF mirror, cascoded 6-bit steering DAC, level shift, MB (VB1), the VB2 generator and the sense supply switch |
| `spice/sa_comparator.spice` | clock gate, StrongARM latch, SR latch and output buffer |
| `spice/inductors.spice` | lumped Lg, Ls, L1 and Ld |
| `spice/lorikeet_rx.spice` | the top level, with the std-cell drivers and receivers between logic and analog |
| `spice/sar_cal_cosim.spice` | the search in d_cosim, with its bridges |
| `rtl/sar_cal.sv` | the calibration search, tracking and the failure flag |
| `layout/lna_core.py`, `layout/pcells.py` | the core's layout script and the kit PCells it places |
| `benches/` | ngspice testbenches, the start-up harness, the host's IREF source and the post-processing scripts |
| `model/` | the Verilog-A model (`lorikeet_rx.va`), its command bench and parameter extraction, and the model's two records |
| `flow/` | the search through the stock OpenROAD flow (`run_flow.py`, its configuration, SDC and reports) |
| `signoff/offline/iip3.toml` | a configuration outside CI with the two-tone bench alone (`make iip3`) |
| `signoff/offline/lna_core_rc.toml` | the core's configuration with wire resistance extracted, outside CI (`make rc-check`, `doc/rc_check.rst`) |
| `tools/plot_datasheet.py` | the datasheet's curves, from a signoff run (`make plots`) |
| `tools/datasheet_table.py` | the results table of this page and the datasheet, from a signoff run |
| `tools/plot_layout.py` | the layout picture `doc/lna_core_layout.png` |
| `tools/gmid.py` | gm/ID tables and the M1 sizing table (`doc/m1_sizing.rst`) |
| `tools/layout_rules.py` | own check of LU.b and the wide-line spacing rules on a GDS (`make layout-rules`) |
| `tools/antenna.py` | the kit's antenna deck on GDS cells, markers counted by rule (`make layout-antenna`, bench `layout_antenna`) |
| `tools/net_resistance.py` | effective resistance of each RF path of the core from an rc netlist (`make rc-check`) |
| `tools/rc_compare.py` | the capacitance-only and rc runs of the core side by side (`make rc-check`) |
| `signoff/offline/decap_ac.toml`, `decap_ac_rc.toml` | the VDDRF decoupling's impedance on the extracted core, c and rc (`make decap-ac`, bench `benches/decap_ac.sp`) |
| `tools/draw.py` | one start-up mismatch draw from signoff's own sample deck with another ngspice seed (`make draw-ss-hot-1304`) |
| `tools/plot_tracking.py` | the core current and code of `make tracking` at tt (`doc/tracking.png`) |
| `tools/plot_firing.py` | REP and S2R around a comparator firing from two start-up records (`doc/firing_ss_hot_1304.png`) |
| `tools/crossings.py` | block testbenches at the crossings of the corners, written to `doc/crossings.rst` (`make crossings`) |
| `tests/` | unit tests, the search's testbench and their cases |
| `doc/datasheet.md` | the datasheet |
| `doc/model.rst` | the model's equations, parameters and use |
| `doc/sar_flow.rst` | the logic's flow, constraints and figures |
| `doc/iip3.rst` | the two-tone IIP3 run |
| `doc/drift.rst` | the bias with the code held, the `drift` bench and when to recalibrate |
| `doc/tracking.rst` | tracking, HOLD and CAL_FAIL for the host, and the logic's checks |
| `doc/layout.rst` | the core's floorplan, wiring, matching, density, antennas and current density |
| `doc/rc_check.rst` | the core judged with wire resistance, and how to run it |
| `doc/ground.rst` | the ground scheme, the package bench and the VSS sweep |
| `doc/input_network.rst` | design note of the input network |
| `doc/design_review.rst` | review findings and the test or run that covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
