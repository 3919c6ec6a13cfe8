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

RESULTS_TABLE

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
error spreads by about +/-3% over mismatch, so IREF must be accurate to
about +/-4%.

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
