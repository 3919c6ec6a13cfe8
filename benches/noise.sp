lorikeet-rx noise figure after the trim search

.include $ROOT/spice/lorikeet_rx.spice
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/sa_comparator.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/benches/host_iref.spice

* supplies through bond wires, 1 nH and 0.5 ohm each
vvdd vdd_source 0 {vdd}
lvdd vdd_source vdd_wire 1n
rvdd vdd_wire vdd 0.5
vvddrf vddrf_source 0 {vdd}
lvddrf vddrf_source vddrf_wire 1n
rvddrf vddrf_wire vddrf 0.5
* host reference current from its own supply
vhost vhost 0 {vdd}
xhost vhost iref 0 host_iref

* clock and enable held low through the host's output resistance
vclk clk_source 0 0
rclk clk_source clk 1k
ven en_source 0 0
ren en_source en 1k

* code bits, set by the search below
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0

* sense supply on for the search, off after it as with TRACK low
vhold hold 0 0

* 50 ohm source and load, both noiseless
* The source's own noise at 290 K is added below from the gain, because
* ngspice 45 adds TNOM (27 C) to a resistor's temp parameter in .noise, so
* temp=16.85 would give 317 K instead of 290 K.
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

x1 vdd vddrf 0 0 rfin rfout iref clk en dec code0 code1 code2 code3 code4 code5 hold
+ lorikeet_rx_afe

.control
op
let supply = v(vdd)
set supply = $&supply

* search from the MSB with the rule of the calibration logic
set code = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  set trial = $&trial
  let rest = trial
  foreach k 0 1 2 3 4 5
    let level = $supply * (rest - 2 * floor(rest / 2))
    alter vcode$k dc = $&level
    let rest = floor(rest / 2)
  end
  op
  * REP above REF means that the replica current is low, so the bit stays
  if v(x1.rep) > v(x1.ref)
    set code = $trial
  end
end

* apply the final code
let rest = $code
foreach k 0 1 2 3 4 5
  let level = $supply * (rest - 2 * floor(rest / 2))
  alter vcode$k dc = $&level
  let rest = floor(rest / 2)
end
op
echo "code = $code"
let core_ma = -1000 * i(vvddrf)
let vs2 = v(x1.s2)
print core_ma vs2

* sense supply off, as after calibration with TRACK low
alter vhold dc = $supply
op
let hold_core_ma = -1000 * i(vvddrf)
print hold_core_ma

* output noise power in a 1 MHz band at 2.44 GHz, each source apart
set sqrnoise
noise v(rfout) vsource lin 3 2.4395e9 2.4405e9 1

* the integrated plot is current after the analysis, whatever its number
* source at 290 K in the same band, 4kT0*Rs*B through the gain |H|^2
let source_reference = 4 * 1.380649e-23 * 290 * 50 * 1e6 * onoise_total / inoise_total
print all > noise_table.txt

* input-referred density from 1.5 to 3.5 GHz for the NF curve
* With the source noiseless, F = 1 + inoise / (4kT0 Rs) at each point.
noise v(rfout) vsource lin 41 1.5e9 3.5e9
setplot previous
set wr_singlescale
set wr_vecnames
wrdata nf_curve.txt inoise_spectrum
.endc

.end
