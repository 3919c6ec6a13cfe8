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
               Ld                          +----------------+-----------------+
                |                          |                |                 |
RFIN --C0--+--Lg--+-- G1     D2 --C5--+-- RFOUT     Rrep         Rref        bias_dac
           |      |          |        |              |            |         (IREF, code)
          C1     C2         M2       C6             REP          REF         |     |
           |      |          |        |              |            |         VB1   VB2
          VSS    VSS        S2 --C3-- VSS           M2r    sa_comparator
                  |          |                       |     (CLK, EN)
                 M1         L1                      M1r          |
                  |          |                       |          DEC
                 S1         D1 --C4--> G2           Rsr          |
                  |                                  |      sar_cal --> code, EN, DONE
                 Ls                                 VSS
                  |
                 VSS
```

Lg, Ls, L1 and Ld are off the core. They are modelled as lumped coils with a
Q of 10 at 2.44 GHz, whose series resistance is also their DC resistance.
M1, its replica M1r and the mirror diode MB are separate instances of one
unit (w = 2 um, l = 0.3 um), whose length comes from the sizing table in
`doc/m1_sizing.rst`. The kit's MOS subcircuits compute the junction areas
(as = 0), and each block carries estimated wire loads (`cparasitic`).

## Results

Every figure below comes from the schematic (transistor level, no layout
yet), in the run `signoff run signoff/lorikeet_rx.toml` made by `make check`.
The bench and the corner are named in each row. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V,
-20 C).

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 dB | 16.6 dB | 15.2 dB (ss_hot) | `sp` |
| NF at 2.44 GHz | at most 4.5 dB (3.5 dB stretch at tt) | 2.64 dB | 3.24 dB (ss_hot) | `noise` |
| Worst S11, 2.40 to 2.4835 GHz | at most -10 dB | -14.0 dB | -12.3 dB (ff_cold) | `sp` |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 1.33 | 1.24 (ss_cold) | `sp` |
| Calibration time after the ramp | at most 40 cycles | 23.5 cycles | 23.5 cycles | `startup` |
| Core current error, before calibration (code 32) | printed | -1.6% | -9.5% (ss_cold) | `startup` |
| Core current error, after calibration | within 8% | +1.3% | +2.1% (ss_cold) | `startup` |
| Core current error, 10 mismatch samples at tt | within 8% | -1.1% to +4.8% | +4.8% (sample 8) | `startup` |
| Final code | not 0 or 63 | 37 | 32 to 53 | `startup` |
| Supply power after calibration | at most 4.0 mW at tt | 2.45 mW | | `startup` |
| Transducer gain of a -40 dBm tone after start-up | at least 11 dB | 15.9 dB | 14.5 dB (ss_hot) | `startup` |
| CPU time of `startup` at one corner (`make startup`, timed apart from the run above) | under 3 minutes | 2.4 min idle, 3.1 min beside two other runs | | `startup` |

![S21 and S11 at the four corners](doc/sparams.png)

The plot is made by `make plots` from the same run (schematic, bench `sp`).
The transient gain reads about 0.4 dB below S21, because gear integration
damps the tone at about 30 steps a period (see `doc/failures.rst`).

Rows not yet measured are listed in `signoff/pending`, which CI prints. They
are the model's S21 (no Verilog-A model yet), the search's OpenROAD flow
(setup, hold and routing), IIP3 (stretch, no two-tone bench yet), the drawn
core and the four planted faults.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | bias, DAC, replica, comparator, logic |
| VDDRF | supply | same as VDD | top of Ld only |
| VSS | ground | 0 | one ground, tied to the substrate |
| RFIN | input | 50 ohm | antenna filter side, DC-blocked by C0 |
| RFOUT | output | 50 ohm | mixer side, from the tap of C5 and C6 |
| IREF | input | 150 uA into a diode near 0.55 V | calibration and DAC reference |
| CLK | input | 4 MHz CMOS | search and comparator clock |
| RST_N | input | CMOS, active low | asynchronous reset |
| DONE | output | CMOS | high once the bias is calibrated |

The host must apply IREF no earlier than VDD, and must release RST_N only
after both the supply and IREF have settled. The search cannot see IREF, and
a search run without it ends near code 0 or 63 with DONE high, which leaves
the core current far from its target until the next reset.

## Calibration

After RST_N rises, `sar_cal` synchronises the reset for 2 cycles and waits 4
cycles for the bias network. It then decides one bit in every 3 cycles, from
the MSB down. The trial code is applied 2.5 cycles before a rising CLK edge
fires the comparator with EN high, and DEC is read on the falling edge that
follows. REP above REF means that the replica current is low, so the trial
bit stays. Rrep is half an LSB smaller than Rref, so the search rounds to the
nearest code. DONE then rises, EN stays low and the comparator is never
clocked again. Without a clock the search holds code 32.

## Using the project

The project needs these tools on the PATH: `signoff` (the sign-off command,
installed on the design machines), ngspice 45 with its XSPICE code models
and `ivlng.so`, Icarus Verilog 13, Python 3 and the IHP SG13G2 PDK under
`PDK_ROOT`. Both commands below install the Python packages first (numpy,
scikit-rf, matplotlib, pytest) and compile the search. This one runs the
main job, the whole-circuit start-up at tt:

```
make startup
```

This one passes the tests (unit tests of the measurement code, the search's
testbench, then `signoff run` on every configuration in `signoff/`):

```
make check
```

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `make sp` and `make noise` run one RF bench at tt while
you work.

## Files

| Path | Contents |
|---|---|
| `spice/lna_core.spice` | M1, M2, the input, interstage and output networks, the replica, Rrep and Rref |
| `spice/bias_dac.spice` | IREF mirror, 6-bit steering DAC, MB (VB1) and the VB2 generator |
| `spice/sa_comparator.spice` | clock gate, StrongARM latch, SR latch and output buffer |
| `spice/inductors.spice` | lumped Lg, Ls, L1 and Ld |
| `spice/lorikeet_rx.spice` | the top level, with the std-cell drivers between logic and analog |
| `spice/sar_cal_cosim.spice` | the search in d_cosim, with its bridges |
| `rtl/sar_cal.sv` | the calibration search |
| `benches/` | ngspice testbenches, the start-up harness and the post-processing scripts |
| `tools/plot_sp.py` | the S-parameter plot `doc/sparams.png` |
| `tools/gmid.py` | gm/ID tables and the M1 sizing table (`doc/m1_sizing.rst`) |
| `tools/layout_rules.py` | own check of LU.b and the wide-line spacing rules on a GDS (`make layout-rules`) |
| `tools/crossings.py` | block testbenches at the crossings of the corners, written to `doc/crossings.rst` (`make crossings`) |
| `tests/` | unit tests, the search's testbench and their cases |
| `doc/design_review.rst` | review findings and the test or run that covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
