# lorikeet-rx

lorikeet-rx is a 2.4 GHz low-noise amplifier hard macro for IHP SG13G2
(sg13_lv MOS, 1.08 to 1.32 V, -20 to 85 C). Two common-source stages, M1 and
M2, are stacked on one DC current of 1.5 mA, so the second stage costs no
extra current. At power-up the macro calibrates its own bias. A 1:10 replica
of the stack is compared against a reference current from the host, and a
successive-approximation search sets a 6-bit current DAC, so that gain and
noise figure hold across process, supply and temperature.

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
drawn by `layout/lna_core.py`, and every row below simulates its extracted
netlist (capacitance only). The DAC, the comparator and the std cells stay
schematics.

![The drawn core](doc/lna_core_layout.png)

## Results

The table below is written by `tools/datasheet_table.py` from the run
`signoff run signoff/lorikeet_rx.toml` that `make check` makes (CI, a clean
clone). The core is its extracted layout (capacitance only); the DAC, the
comparator, the std cells and the off-core coils are schematics, and the
search runs in Icarus. Min and max are over the corners tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and
ff_hot (1.08 V, 85 C), or over the 10 mismatch samples at tt where a row has
them. The datasheet (`doc/datasheet.md`) carries the same table.

<!-- results table: written by tools/datasheet_table.py from a signoff run; do not edit by hand -->
| Figure | Limit | Min | Typ (tt) | Max | Unit | Run | Simulated | Status |
|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz after calibration | at least 11 | 15.24 | 16.91 | 17.75 | dB | `sp`, 5 runs | extracted core | met |
| Noise figure at 2.44 GHz, 50 ohm source | at most 4.5 | 2.102 | 2.526 | 3.116 | dB | `noise`, 5 runs | extracted core | met |
| Worst S11 from 2.40 to 2.4835 GHz | at most -10 | -19.39 | -16.25 | -13.44 | dB | `sp`, 5 runs | extracted core | met |
| Least Rollett K from 0.1 to 10 GHz | at least 1 | 1.603 | 1.76 | 2.094 |  | `sp`, 5 runs | extracted core | met |
| 4 MHz clock cycles from the end of the 2 us supply ramp to calibration done | at most 40 | 23.5 | 23.5 | 23.5 |  | `startup`, 5 runs | extracted core, search co-simulated | met |
| Core current error against 1.5 mA after calibration | at least -8, at most 8 | -0.1903 | -0.1903 | 0.1713 | % | `startup`, 5 runs | extracted core, search co-simulated | met |
| Core current error after calibration, fixed-seed mismatch samples | at least -8, at most 8 | -2.194 |  | 4.209 | % | `startup`, 10 runs | extracted core, search co-simulated | met |
| Core current error at the reset code, before calibration | printed (stretch) | -5.526 | -1.6 | 1.261 | % | `startup`, 5 runs | extracted core, search co-simulated | printed |
| Supply power after calibration | at most 4 | 2.398 | 2.398 | 2.398 | mW | `startup`, tt | extracted core, search co-simulated | met |
| Transducer gain of a 2.44 GHz tone after start-up, typical corner | at least 11 | 16.26 | 16.26 | 16.26 | dB | `startup`, tt | extracted core, search co-simulated | met |
| Transducer gain of a 2.44 GHz tone after start-up | at least 11 | 14.73 | 16.26 | 17.2 | dB | `startup`, 5 runs | extracted core, search co-simulated | met |
| Model S21 minus transistor S21 at 2.44 GHz | at least -0.5, at most 0.5 | -0.045 | -0.013 | 0.015 | dB | `model`, 5 runs | model against extracted core | met |
| Failures of the self-checking calibration logic bench | at most 0 | 0 | 0 | 0 |  | `sar_tb`, once | RTL in Icarus | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 |  | `sar_tb`, once | RTL in Icarus | met |
| Routing and antenna violations of the calibration logic | at most 0 | 0 | 0 | 0 |  | `sar_flow`, once | routed logic | met |
| Worst setup slack over the slow and fast corners, 5% derate | at least 0 | 9.634 | 9.634 | 9.634 | ns | `sar_flow`, once | routed logic | met |
| Worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.1926 | 0.1926 | 0.1926 | ns | `sar_flow`, once | routed logic | met |
| Noise figure at 2.44 GHz, typical corner | at most 3.5 (stretch) | 2.526 | 2.526 | 2.526 | dB | `noise`, tt | extracted core | met |
| IIP3 from a two-tone transient on the core, typical corner | at least -15 (stretch) | | | | dBm | `iip3` | | not run |
| Replica current rises at every step of the code from 0 to 63 | at least 1 | 1 | 1 | 1 |  | `dac_ramp`, 5 runs | schematic DAC, extracted core | met |
| Replica current rises at every code step, fixed-seed mismatch samples | at least 1 | 1 |  | 1 |  | `dac_ramp`, 10 runs | schematic DAC, extracted core | met |
| Wrong decisions of the comparator at +/-1 mV, both orders | at most 0 | 0 | 0 | 0 |  | `comparator`, 5 runs | schematic | met |
| Wrong decisions of the comparator at +/-1 mV, fixed-seed mismatch samples | at most 0 | 0 |  | 0 |  | `comparator`, 10 runs | schematic | met |
| Trim code after calibration | at least 1, at most 62 | 30 | 34 | 40 |  | `startup`, 5 runs | extracted core, search co-simulated | met |
| Trim code after calibration, fixed-seed mismatch samples | at least 1, at most 62 | 30 |  | 45 |  | `startup`, 10 runs | extracted core, search co-simulated | met |
| Model S21 at 2.44 GHz, parameters from block runs, held to the specification's 11 dB | at least 11 | 15.26 | 16.9 | 17.74 | dB | `model`, 5 runs | model against extracted core | met |
| N+ areas outside NWell with a part beyond 20 um of a substrate tie (LU.b), own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| Metal1 gaps under 0.22 um beside a line wider than 0.3 um over a run above 1 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| Metal1 gaps under 0.6 um beside a line wider than 10 um over a run above 10 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| Metal2 to Metal5 gaps under 0.24 um beside a line wider than 0.39 um over a run above 1 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| Metal2 to Metal5 gaps under 0.6 um beside a line wider than 10 um over a run above 10 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
| TopMetal2 gaps under 5 um beside a line wider than 5 um over a run above 50 um, own script | at most 0 | 0 | 0 | 0 |  | `layout_rules`, once | drawn core | met |
<!-- end of results table -->

`signoff run signoff/lna_core.toml` in the same CI run passes the drawn core:
DRC clean, LVS match, core_s21 at least 14.75 dB at every corner (its own
trim search), and the planted layout fault caught. The core is 439 x 202 um
(88,600 um2) with 757 fF of extracted wiring capacitance. The planted faults
of `signoff/lorikeet_rx.toml` are caught as well: the VB2 resistor a tenth
long (row `s21`), L1 typed in pH (row `model_gain`, on the model's S21) and
the inverted decision in the logic (row `logic_bench`).

These runs are outside CI, on the extracted core:

| Run | Result | Record |
|---|---|---|
| `make mismatch-ss-cold` | 10 samples at ss_cold: -2.52% to +4.58%, codes 35 to 52 | this page |
| `make mismatch-ff-hot` | 10 samples at ff_hot: -2.57% to +3.48%, codes 27 to 40 | this page |
| `make iip3` | IIP3 -14.20 dBm at tt, IM3 slope 3.05 (stretch limit -15 dBm) | `doc/iip3.rst` |
| `make clock-range` | same code 34 at 2, 4 and 8 MHz, 23.5 to 24.5 cycles | `doc/datasheet.md` |
| `make iref-accuracy` | -3.48% and +3.71% for IREF 3.5% low and high | `doc/datasheet.md` |
| `make model-iip3` | model IIP3 -7.08 dBm at tt, 7 dB above the transistors | `doc/model.rst` |
| `make model-calibration` | model, 10,000 draws at tt: sigma 2.69%, 0.30% outside 8% | `doc/model.rst` |
| `make crossings` | every limit met at nine crossings | `doc/crossings.rst` |
| `make input-network` | built network within 0.03 dB NF of the conventional one | `doc/input_network.rst` |
| `make iref-late` | RST_N released before IREF ends near code 0 or 63 | `doc/design_review.rst` |
| `make ground-sweep` | load on the board's ground: K at least 1 up to 0.3 nH in VSS at ff_cold and ss_cold | `doc/ground.rst` |

The two mismatch runs were made with `signoff sim signoff/lorikeet_rx.toml
startup --corner ss_cold --samples 10 -j 2 --out build/mismatch-ss-cold`,
the make target's command with two cores in place of four, and the same at
ff_hot. A `startup` run takes about 2.7 minutes at one corner with eight runs
on the machine.

The `sp` and `noise` benches choose the trim code with a DC search that uses
an ideal decision on REP against REF, so they need no clock. The `startup`
rows use the real comparator and the co-simulated search. The transient gain
reads about 0.4 dB below S21, because gear integration damps the tone at
about 30 steps a period (`doc/failures.rst`).

The input network was chosen on the extracted core. The schematic alone,
which no longer carries estimated wire loads, misses S11 (`signoff sim ...
sp noise --schematic`, -6.9 dB at ff_cold), so the table below compares the
two only to show what extraction adds. The extracted figures are from the CI
run above; the schematic ones from `signoff sim signoff/lorikeet_rx.toml sp
noise --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on
the same design.

| Corner | S21 schematic / extracted | NF | Worst S11 | Least K | Core current (mA) |
|---|---|---|---|---|---|
| tt | 16.93 / 16.91 dB | 2.64 / 2.53 dB | -7.8 / -16.3 dB | 1.22 / 1.76 | 1.506 / 1.506 |
| ss_cold | 17.85 / 17.57 dB | 2.20 / 2.10 dB | -9.3 / -14.9 dB | 1.11 / 1.60 | 1.497 / 1.497 |
| ss_hot | 15.73 / 15.56 dB | 3.18 / 3.06 dB | -8.9 / -19.4 dB | 1.34 / 1.95 | 1.501 / 1.501 |
| ff_cold | 17.55 / 17.75 dB | 2.24 / 2.13 dB | -6.9 / -13.4 dB | 1.18 / 1.69 | 1.499 / 1.499 |
| ff_hot | 14.91 / 15.24 dB | 3.25 / 3.12 dB | -7.0 / -13.7 dB | 1.45 / 2.09 | 1.500 / 1.500 |

![S21, S11 and S22 of the extracted core at the five corners](doc/sparams.png)

The plot is made by `make plots` from the CI run above (extracted core,
bench `sp`). The datasheet holds the other curves.

The one row that CI does not judge is the stretch row `iip3`, whose
two-tone bench takes 23 CPU-minutes; it is listed in `signoff/pending` with
its result from `make iip3`. Two aims of the repairs are not met and are
recorded in `doc/failures.rst`: NF is 0.36 dB above NFmin at tt (aim 0.3 dB),
and the interstage tank sits at 2.29 GHz, below the band, because centring
it costs 0.3 dB of NF and S22.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | bias, DAC, replica, comparator, logic |
| VDDRF | supply | same as VDD | top of Ld, decoupled on the core by 40 pF |
| VSS | ground | 0 | the macro's ground, tied to the substrate, and the return of RFOUT's load |
| VSSLS | ground | 0 | bottom of Ls alone, bonded to the board's ground beside the RF source |
| RFIN | input | 50 ohm | antenna filter side, DC-blocked by C0 |
| RFOUT | output | 50 ohm | mixer side, from the tap of C5 and C6 |
| IREF | input | 150 uA sourced into a diode at 0.54 to 0.68 V | calibration and DAC reference |
| CLK | input | 4 MHz CMOS | search and comparator clock |
| RST_N | input | CMOS, active low | asynchronous reset |
| DONE | output | CMOS | high once the bias is calibrated |

The host must apply IREF no earlier than VDD, and must release RST_N only
after both the supply and IREF have settled. The search cannot see IREF, and
a search run without it ends near code 0 or 63 with DONE high, which leaves
the core current far from its target until the next reset (`make
iref-late`). The IREF pin sits at 0.54 V (ff_cold) to 0.68 V (ss_hot), so
the host's source needs a compliance of at least VDD - 0.4 V. The benches
feed it from a cascoded PMOS mirror on the host's supply
(`benches/host_iref.spice`), which holds 150 uA within 0.2% up to 0.70 V at
1.08 V.

The calibration makes the core current ten times the replica's, and the
replica follows IREF, so an error of IREF passes one for one to the core
current. The core current must stay within 8% of 1.5 mA, and the calibrated
error reaches -2.57% to +4.58% over the mismatch runs above, so IREF must be
accurate to +/-3% (`doc/datasheet.md`).

## Calibration

After RST_N rises, `sar_cal` synchronises the reset for 2 cycles and waits 4
cycles for the bias network. It then decides one bit in every 3 cycles, from
the MSB down. The trial code is applied 2.5 cycles before a rising CLK edge
fires the comparator with EN high, and DEC is read on the falling edge that
follows. REP above REF means that the replica current is low, so the trial
bit stays. Rrep is shorter than Rref by half an LSB less the replica's
systematic 0.2%, so the search rounds to the nearest code. DONE then rises,
EN stays low and the comparator is never clocked again. Without a clock the
search holds code 32.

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
| `spice/bias_dac.spice` | IREF mirror, 6-bit steering DAC, MB (VB1) and the VB2 generator |
| `spice/sa_comparator.spice` | clock gate, StrongARM latch, SR latch and output buffer |
| `spice/inductors.spice` | lumped Lg, Ls, L1 and Ld |
| `spice/lorikeet_rx.spice` | the top level, with the std-cell drivers and receivers between logic and analog |
| `spice/sar_cal_cosim.spice` | the search in d_cosim, with its bridges |
| `rtl/sar_cal.sv` | the calibration search |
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
| `tools/rc_compare.py` | the capacitance-only and rc runs of the core side by side (`make rc-check`) |
| `tools/crossings.py` | block testbenches at the crossings of the corners, written to `doc/crossings.rst` (`make crossings`) |
| `tests/` | unit tests, the search's testbench and their cases |
| `doc/datasheet.md` | the datasheet |
| `doc/model.rst` | the model's equations, parameters and use |
| `doc/sar_flow.rst` | the logic's flow, constraints and figures |
| `doc/iip3.rst` | the two-tone IIP3 run |
| `doc/rc_check.rst` | the core judged with wire resistance, and how to run it |
| `doc/ground.rst` | the ground scheme, the package bench and the VSS sweep |
| `doc/input_network.rst` | design note of the input network |
| `doc/design_review.rst` | review findings and the test or run that covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
