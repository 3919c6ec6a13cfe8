lorikeet-rx S-parameters after the trim search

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

* RF ports, 50 ohm
vport1 rfin 0 dc 0 ac 1 portnum=1 z0=50
vport2 rfout 0 dc 0 portnum=2 z0=50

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

* the code above the result, or below it at the top of the range, to bracket REP = REF
if $code < 63
  let neighbour = $code + 1
else
  let neighbour = $code - 1
end
set neighbour = $&neighbour
let rest = $neighbour
foreach k 0 1 2 3 4 5
  let level = $supply * (rest - 2 * floor(rest / 2))
  alter vcode$k dc = $&level
  let rest = floor(rest / 2)
end
op
echo "neighbour_code = $neighbour"
let neighbour_core_ma = -1000 * i(vvddrf)
let neighbour_sense_mv = 1000 * (v(x1.rep) - v(x1.ref))
print neighbour_core_ma neighbour_sense_mv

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
let sense_mv = 1000 * (v(x1.rep) - v(x1.ref))
let vs2 = v(x1.s2)
print core_ma sense_mv vs2

* sense supply off, as after calibration with TRACK low
alter vhold dc = $supply
op
let hold_core_ma = -1000 * i(vvddrf)
print hold_core_ma

* S-parameters from 0.1 to 10 GHz in 10 MHz steps
sp lin 991 0.1e9 10e9 0
let Rbase = 50
wrs2p sp.s2p
.endc

.end
