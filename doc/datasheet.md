# lorikeet-rx datasheet

lorikeet-rx is a 2.4 GHz low-noise amplifier hard macro for IHP SG13G2. It
amplifies the antenna filter's output for the mixer of a wearable telemetry
receiver, with 50 ohm at both ports, a noise figure near 2.5 dB and 2.4 mW
from a 1.2 V supply. Two common-source stages share one DC current of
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
                 VSS
```

| Block | Contents |
|---|---|
| `lna_core` (drawn) | M1, M2, C0 to C6, the 40 pF VDDRF decoupling, the replica M1r and M2r, Rrep and Rref |
| off-core coils | Lg 4.05 nH, Ls 3.0 nH, L1 7.1 nH, Ld 4.55 nH, each with a Q of 10 at 2.44 GHz |
| `bias_dac` | IREF mirror, 6-bit binary-weighted PMOS DAC, the M1 mirror diode (VB1), the VB2 generator |
| `sa_comparator` | clock gate, StrongARM latch, SR latch and output buffer |
| `sar_cal` | the calibration search, synthesisable SystemVerilog on sg13g2_stdcell |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | bias, DAC, replica, comparator, logic |
| VDDRF | supply | same as VDD | top of Ld, decoupled on the core by 40 pF |
| VSS | ground | 0 | one ground, tied to the substrate |
| RFIN | input | 50 ohm | from the antenna filter, DC-blocked by C0 |
| RFOUT | output | 50 ohm | to the mixer, from the tap of C5 and C6 |
| IREF | input | 150 uA sourced into the pin, which sits at 0.54 to 0.68 V | calibration and DAC reference |
| CLK | input | CMOS, 2 to 8 MHz (4 MHz nominal) | search and comparator clock |
| RST_N | input | CMOS, active low | asynchronous reset of the search |
| DONE | output | CMOS | high once the bias is calibrated |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| Supply VDD = VDDRF | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -20 C | 27 C | 85 C |
| IREF | 144.75 uA | 150 uA | 155.25 uA |
| IREF source compliance | VDD - 0.4 V | | |
| CLK frequency | 2 MHz | 4 MHz | 8 MHz |
| Source and load impedance | | 50 ohm | |

You must apply IREF no earlier than VDD, and release RST_N only after both
the supply and IREF have settled. The search cannot see IREF. A search that
runs without it ends near code 0 or 63 with DONE high, and the core current
stays far from its target until the next reset (`make iref-late`). The IREF
pin sits at 0.54 V (ff_cold) to 0.68 V (ss_hot), so your source needs a
compliance of at least VDD - 0.4 V. The testbenches feed it from a cascoded
PMOS mirror on the host's supply (`benches/host_iref.spice`).

## Electrical characteristics

The table is written by `tools/datasheet_table.py` from the values of the
run `signoff run signoff/lorikeet_rx.toml` (CI, a clean clone). Min and max
are taken over the five corners, or over the mismatch samples where the row
has them. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot
(1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot (1.08 V, 85 C), with the
kit's matching resistor and capacitor corners. Every RF row simulates the
extracted core (capacitance only) with the DAC, the comparator, the std cells
and the coils as schematics. signoff itself labels such a mixed run "on the
schematic", because some of its blocks are schematics.

<!-- results table: written by tools/datasheet_table.py from a signoff run; do not edit by hand -->
<!-- end of results table -->

Notes on the table:

- The `sp` and `noise` benches choose the trim code with a DC search that
  decides REP against REF ideally, so they need no clock. The `startup`
  rows use the real comparator and the co-simulated search.
- The transient gain of `startup` reads about 0.4 dB below S21, because gear
  integration damps the tone at about 30 steps a period.
- The supply power excludes the calibration logic, which draws no current in
  ngspice's co-simulation. The routed logic draws 7.6 uW at 4 MHz during a
  calibration (see Area and logic).
- ngspice has no periodic noise analysis, so the noise figure is that of the
  calibrated amplifier with its clock stopped. After DONE the comparator is
  never clocked again.

## Calibration sequence and timing

After RST_N rises, `sar_cal` synchronises the reset for 2 cycles and waits
4 cycles for the bias network to settle. It then decides one bit every
3 cycles, from the MSB down. The trial code is applied 2.5 cycles before a
rising CLK edge fires the comparator with EN high, and DEC is read on the
falling edge that follows. REP above REF means that the replica current is
low, so the trial bit stays. Rrep is shorter than Rref by half an LSB less
the replica's systematic 0.2%, so the search rounds to the nearest code.
DONE then rises, EN stays low and the comparator is never clocked again.
Without a clock the search holds its reset code, 32.

| Phase | Cycles |
|---|---|
| Reset synchroniser | 2 |
| Bias settling | 4 |
| Six decisions, 3 cycles each | 18 |
| DONE | 1 |

![Calibration at tt](calibration.png)

The start-up transient above is the `startup` bench at tt from the CI run
(extracted core, search co-simulated, made by `make plots`). The supplies
ramp in 2 us, RST_N is released at 2.1 us, and a -40 dBm tone is applied for
the last 100 ns.

`make clock-range` runs the same bench at tt with the clock at 8, 4 and
2 MHz (extracted core):

| Clock | Cycles after the ramp | Final code | Core current error |
|---|---|---|---|
| 8 MHz | 24.5 | 34 | -0.16% |
| 4 MHz | 23.5 | 34 | -0.19% |
| 2 MHz | 23.5 | 34 | -0.20% |

The search settles on the same code at all three rates. RST_N is released
100 ns after the ramp at every rate, which at 8 MHz misses one falling edge,
so the count there is one cycle longer.

## IREF accuracy

The calibration makes the core current ten times the replica's, and the
replica follows IREF, so an error of IREF passes one for one to the core
current. `make iref-accuracy` runs `startup` at tt with IREF at 144.75, 150
and 155.25 uA (extracted core):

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
against ten times IREF reaches -3.29% to +4.21% over the mismatch runs
(10 samples each at tt in CI, and at ss_cold and ff_hot by `make
mismatch-ss-cold` and `make mismatch-ff-hot`), so your IREF must be accurate
to +/-3.5%.
