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
                 VSS
```

Lg, Ls, L1 and Ld are off the core. They are modelled as lumped coils with a
Q of 10 at 2.44 GHz, whose series resistance is also their DC resistance.
M1, its replica M1r and the mirror diode MB are separate instances of one
unit (w = 2 um, l = 0.3 um), whose length comes from the sizing table in
`doc/m1_sizing.rst`. M1r's sources share S1 with M1, so the replica sees
M1's gate-source voltage whatever the poly corner. The core (`lna_core`) is
drawn by `layout/lna_core.py`, and every row below simulates its extracted
netlist (capacitance only). The DAC, the comparator and the std cells stay
schematics.

![The drawn core](doc/lna_core_layout.png)

## Results

The figures below come from the run `signoff run signoff/lorikeet_rx.toml`
that `make check` makes (CI, a clean clone, 12.5 minutes on 8 cores), unless a
row names another run. The core is its extracted layout (capacitance only);
the DAC, the comparator, the std cells and the off-core coils are schematics,
and the search runs in Icarus. The corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot
(1.08 V, 85 C).

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 dB | 16.91 dB | 15.24 dB (ff_hot) | `sp` |
| NF at 2.44 GHz | at most 4.5 dB (3.5 dB stretch at tt) | 2.53 dB | 3.12 dB (ff_hot) | `noise` |
| Worst S11, 2.40 to 2.4835 GHz | at most -10 dB | -16.25 dB | -13.44 dB (ff_cold) | `sp` |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 1.76 | 1.60 (ss_cold) | `sp` |
| Worst S22, 2.40 to 2.4835 GHz | none | -16.24 dB | -11.89 dB (ff_hot) | `sp` |
| Calibration time after the ramp | at most 40 cycles | 23.5 cycles | 23.5 cycles | `startup` |
| Core current error before calibration (code 32) | printed | -1.60% | -5.53% (ss_cold) | `startup` |
| Core current error after calibration | within 8% | -0.19% | -0.19% to +0.17% | `startup` |
| The same, 10 mismatch samples at tt | within 8% | -2.19% to +4.21% | | `startup` |
| Final code | 1 to 62 (project row) | 34 | 30 to 40; 30 to 45 over the samples | `startup` |
| Supply power after calibration | at most 4.0 mW at tt | 2.40 mW | | `startup` |
| Transducer gain of a -40 dBm tone after start-up | at least 11 dB | 16.26 dB | 14.73 dB (ff_hot) | `startup` |
| DAC code ramp monotonic, and over 10 samples | 1 | 1 | 1 | `dac_ramp` |
| Comparator errors at +/-1 mV, and over 10 samples | 0 | 0 | 0 | `comparator` |
| Calibration logic bench failures, unknown outputs after reset | 0 | 0, 0 | | `sar_tb` |
| LU.b and wide-line spacing violations, own script | 0 | 0 | | `layout_rules` |

`signoff run signoff/lna_core.toml` in the same CI run passes the drawn core:
DRC clean, LVS match, core_s21 at least 14.75 dB at every corner (its own
trim search), and the planted layout fault caught. The core is 439 x 202 um
(88,600 um2) with 757 fF of extracted wiring capacitance. The planted VB2
resistor fault and the inverted-decision logic fault are caught as well.

Outside CI, on the design before its last input-network change (C1 40 fF,
Lg 4.05 nH, L1 7.1 nH, which moved D1 by about 1 mV), `make
mismatch-ss-cold` gave -3.29% to +3.31% with codes 36 to 47, and `make
mismatch-ff-hot` gave -2.83% to +2.70% with codes 28 to 36 (10 samples each,
extracted core). `make crossings` ran every block's shortest bench at nine
crossings of the ranges, and `startup` at two of them, and met every limit
(`doc/crossings.rst`). A
`startup` run takes about 2.7 minutes at one corner with eight runs on the
machine.

The `sp` and `noise` benches choose the trim code with a DC search that uses
an ideal decision on REP against REF, so they need no clock. The `startup`
rows use the real comparator and the co-simulated search. The transient gain
reads about 0.4 dB below S21, because gear integration damps the tone at
about 30 steps a period (`doc/failures.rst`).

The input network was chosen on the extracted core. The schematic alone,
which no longer carries estimated wire loads, misses S11 (`signoff sim ...
sp noise --schematic`, -6.9 dB at ff_cold), so the table below compares the
two only to show what extraction adds.

| Corner | S21 schematic / extracted | NF | Worst S11 | Least K | Core current (mA) |
|---|---|---|---|---|---|
| tt | 16.93 / 16.91 dB | 2.64 / 2.53 dB | -7.8 / -16.3 dB | 1.22 / 1.76 | 1.506 / 1.506 |
| ss_cold | 17.85 / 17.57 dB | 2.20 / 2.10 dB | -9.3 / -14.9 dB | 1.11 / 1.60 | 1.497 / 1.497 |
| ss_hot | 15.73 / 15.56 dB | 3.18 / 3.06 dB | -8.9 / -19.4 dB | 1.34 / 1.95 | 1.501 / 1.501 |
| ff_cold | 17.55 / 17.75 dB | 2.24 / 2.13 dB | -6.9 / -13.4 dB | 1.18 / 1.69 | 1.499 / 1.499 |
| ff_hot | 14.91 / 15.24 dB | 3.25 / 3.12 dB | -7.0 / -13.7 dB | 1.45 / 2.09 | 1.500 / 1.500 |

![S21 and S11 of the extracted core at the five corners](doc/sparams.png)

The plot is made by `make plots` from the CI run above (extracted core,
bench `sp`).

Rows not yet measured are listed in `signoff/pending`, which CI prints. They
are the model's S21 (no Verilog-A model yet), the search's OpenROAD flow
(setup, hold and routing), IIP3 (stretch, no two-tone bench yet) and the
planted circuit fault that must move a figure of the model. Two aims of the
repairs are not met and are recorded in `doc/failures.rst`: NF is 0.36 dB
above NFmin at tt (aim 0.3 dB), and the interstage tank sits at 2.29 GHz,
below the band, because centring it costs 0.3 dB of NF and S22.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | bias, DAC, replica, comparator, logic |
| VDDRF | supply | same as VDD | top of Ld, decoupled on the core by 40 pF |
| VSS | ground | 0 | one ground, tied to the substrate |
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
error reaches -3.3% to +4.2% over the mismatch runs below, so IREF must be
accurate to about +/-3.5%.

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
`signoff` runs for DRC, LVS and extraction), Python 3 and the IHP SG13G2 PDK
under `PDK_ROOT`. The make targets install the Python packages first (numpy,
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
The runs outside CI are `make input-network`, `make crossings`, `make
mismatch-ss-cold`, `make mismatch-ff-hot` and `make iref-late`.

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
| `tools/plot_sp.py` | the S-parameter plot `doc/sparams.png` |
| `tools/plot_layout.py` | the layout picture `doc/lna_core_layout.png` |
| `tools/gmid.py` | gm/ID tables and the M1 sizing table (`doc/m1_sizing.rst`) |
| `tools/layout_rules.py` | own check of LU.b and the wide-line spacing rules on a GDS (`make layout-rules`) |
| `tools/crossings.py` | block testbenches at the crossings of the corners, written to `doc/crossings.rst` (`make crossings`) |
| `tests/` | unit tests, the search's testbench and their cases |
| `doc/input_network.rst` | design note of the input network |
| `doc/design_review.rst` | review findings and the test or run that covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
