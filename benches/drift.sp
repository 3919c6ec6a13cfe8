lorikeet-rx drift of the core current with the trim code held

.include $ROOT/spice/lorikeet_rx.spice
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/sa_comparator.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/benches/host_iref.spice

* supply ends of the specification
.param vlow=1.08 vhigh=1.32

* point index, swept with temperature in the control section (0 low supply, 1 high)
vpoint point 0 0
bsupply supply 0 v = v(point) < 0.5 ? vlow : vhigh

* supplies through bond wires, 1 nH and 0.5 ohm each
evdd vdd_source 0 supply 0 1
lvdd vdd_source vdd_wire 1n
rvdd vdd_wire vdd 0.5
evddrf vddrf_source 0 supply 0 1
* core current meter, positive into the core
vvddrf vddrf_source vddrf_meter 0
lvddrf vddrf_meter vddrf_wire 1n
rvddrf vddrf_wire vddrf 0.5
* host reference current from its own supply
ehost vhost 0 supply 0 1
xhost vhost iref 0 host_iref

* clock and enable held low through the host's output resistance
vclk clk_source 0 0
rclk clk_source clk 1k
ven en_source 0 0
ren en_source en 1k

* one code for each end of temperature and supply, set by the control section
vcode_cold_low code_cold_low 0 0
vcode_cold_high code_cold_high 0 0
vcode_hot_low code_hot_low 0 0
vcode_hot_high code_hot_high 0 0
bcode code 0 v = temper < 30 ? (v(point) < 0.5 ? v(code_cold_low) : v(code_cold_high))
+ : (v(point) < 0.5 ? v(code_hot_low) : v(code_hot_high))

* code bits as CMOS levels of the point's supply
bcode0 code0 0 v = v(supply)*(floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2))
bcode1 code1 0 v = v(supply)*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bcode2 code2 0 v = v(supply)*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bcode3 code3 0 v = v(supply)*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bcode4 code4 0 v = v(supply)*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
bcode5 code5 0 v = v(supply)*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))

* sense supply on for the search, off with the code held (HOLD high)
vsense_off sense_off 0 0
bhold hold 0 v = v(supply)*v(sense_off)

* thermometer: a diode in weak inversion, whose VGS falls about 1 mV/K
itherm 0 therm 1u
xtherm therm therm 0 0 sg13_lv_nmos w=10u l=1u ng=1

* RF ports, 50 ohm
rsource rfin 0 50
rload rfout 0 50

x1 vdd vddrf 0 0 rfin rfout iref clk en dec code0 code1 code2 code3 code4 code5 hold
+ lorikeet_rx_afe

.control
* Turn off the transient fallback of the operating point, so a point that
* never solves stops the deck instead of leaving an earlier solution.
optran 1 1 1 0 0 0

* Each analysis visits the four ends in the order cold low, cold high, hot
* low, hot high: the point index inside, temperature outside. Each point
* starts from the last one's solution.

* Make every vector that outlives an analysis first, in the constants plot,
* because each analysis below starts with destroy all, so that a failed one
* leaves no earlier values behind.
let found = 0*vector(4)
let trial = 0*vector(4)
let keep = 0*vector(4)
let held = 0*vector(16)
let thermometer = 0*vector(4)
let level = 0
let solved = 0
let k = 0
let m = 0

* search from the MSB at every end, with the rule of the calibration logic
foreach bit 32 16 8 4 2 1
  let trial = found + $bit
  let level = trial[0]
  alter vcode_cold_low dc = $&level
  let level = trial[1]
  alter vcode_cold_high dc = $&level
  let level = trial[2]
  alter vcode_hot_low dc = $&level
  let level = trial[3]
  alter vcode_hot_high dc = $&level
  destroy all
  let solved = 0
  dc vpoint 0 1 1 temp -20 85 105
  let solved = length(v(point))
  if solved < 4
    echo "Error: search step $bit solved $&solved of 4 points"
    quit 1
  end
  * REP above REF means that the replica current is low, so the bit stays
  let keep = 0*vector(4) - 1
  let keep = v(x1.rep) gt v(x1.ref)
  if vecmin(keep) < 0
    echo "Error: search step $bit read no REP or REF"
    quit 1
  end
  let found = found + $bit * keep
  let thermometer = v(therm)
end

* thermometer at each end of temperature, to show that the models saw it
let thermometer_cold_mv = 1e3*thermometer[0]
let thermometer_hot_mv = 1e3*thermometer[2]
echo "thermometer_cold_mv = $&thermometer_cold_mv"
echo "thermometer_hot_mv = $&thermometer_hot_mv"
if thermometer_cold_mv - thermometer_hot_mv < 50
  echo "Error: the thermometer read $&thermometer_cold_mv mV at -20 C and $&thermometer_hot_mv mV at 85 C"
  quit 1
end

let code_cold_low = found[0]
let code_cold_high = found[1]
let code_hot_low = found[2]
let code_hot_high = found[3]
echo "code_cold_low = $&code_cold_low"
echo "code_cold_high = $&code_cold_high"
echo "code_hot_low = $&code_hot_low"
echo "code_hot_high = $&code_hot_high"

* hold each code with the sense off and run it at all four ends
* held[4*k + m] is the core current with the code found at end k, run at end m.
alter vsense_off dc = 1
let k = 0
while k < 4
  let level = found[k]
  alter vcode_cold_low dc = $&level
  alter vcode_cold_high dc = $&level
  alter vcode_hot_low dc = $&level
  alter vcode_hot_high dc = $&level
  destroy all
  let solved = 0
  dc vpoint 0 1 1 temp -20 85 105
  let solved = length(v(point))
  if solved < 4
    echo "Error: held run of code $&level solved $&solved of 4 points"
    quit 1
  end
  let m = 0
  while m < 4
    let held[4*k + m] = i(vvddrf)[m]
    let m = m + 1
  end
  let k = k + 1
end

* held currents for the datasheet
let index = 0
foreach from cold_low cold_high hot_low hot_high
  foreach at cold_low cold_high hot_low hot_high
    let current_ma = 1e3*held[index]
    echo "held_{$from}_at_{$at}_ma = $&current_ma"
    let index = index + 1
  end
end

* errors against 1.5 mA, the signed value of largest magnitude of each kind
* With k the end where the code was found, the temperature run is at end
* k xor 2, the supply run at k xor 1, and the joint run at 3 - k.
let error = 100*(held/1.5e-3 - 1)
let calibrated_error_pct = 0
let temperature_error_pct = 0
let supply_error_pct = 0
let joint_error_pct = 0
let k = 0
while k < 4
  let hot = floor(k/2)
  let high = k - 2*hot
  let own_error = error[5*k]
  let temperature_error = error[4*k + 2*(1 - hot) + high]
  let supply_error = error[4*k + 2*hot + 1 - high]
  let joint_error = error[4*k + 3 - k]
  if abs(own_error) > abs(calibrated_error_pct)
    let calibrated_error_pct = own_error
  end
  if abs(temperature_error) > abs(temperature_error_pct)
    let temperature_error_pct = temperature_error
  end
  if abs(supply_error) > abs(supply_error_pct)
    let supply_error_pct = supply_error
  end
  if abs(joint_error) > abs(joint_error_pct)
    let joint_error_pct = joint_error
  end
  let k = k + 1
end
echo "calibrated_error_pct = $&calibrated_error_pct"
echo "temperature_error_pct = $&temperature_error_pct"
echo "supply_error_pct = $&supply_error_pct"
echo "joint_error_pct = $&joint_error_pct"
.endc

.end
