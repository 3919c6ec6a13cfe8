lorikeet-rx two-tone intermodulation after the trim search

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

* two tones of -45 dBm available each, in series behind 50 ohm, 50 ohm load
vtone1 rf_source tone_mid sin(0 3.5566m 2.44g 0 0 0)
vtone2 tone_mid 0 sin(0 3.5566m 2.441g 0 0 0)
rsource rf_source rfin 50
rload rfout 0 50

* Integrate with the trapezoidal rule at 32 steps a period. Gear's damping
* read IIP3 0.8 dB high at this step on a 40 MHz tone pair, and the
* trapezoidal rule came within 0.2 dB of Gear at 128 steps a period. KLU
* halves the time of each step.
.option method=trap klu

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
print core_ma

* sense supply off, as after calibration with TRACK low
alter vhold dc = $supply
op
let hold_core_ma = -1000 * i(vvddrf)
print hold_core_ma

* -45 dBm, then -35 dBm
* At -40 and -30 dBm the tones lost 0.5 dB to compression at the higher
* level and the products rose 3.16 dB a dB, so both levels sit 20 dB or
* more below the intercept.
* The window from 50 ns to 1.05 us holds exactly 2440 and 2441 cycles of
* the tones and 2439 and 2442 of the products. The tanks settle in 5 ns.
* Rows are written from 45 ns, so that the first one is before the window.
save rf_source rfin rfout
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 12.8p 1.05u 45n 12.8p
rusage trantime tranpoints
wrdata iip3_low.dat rf_source rfin rfout

alter @vtone1[sin] = [ 0 11.247m 2.44g 0 0 0 ]
alter @vtone2[sin] = [ 0 11.247m 2.441g 0 0 0 ]
tran 12.8p 1.05u 45n 12.8p
rusage trantime tranpoints
wrdata iip3_high.dat rf_source rfin rfout
.endc

.end
