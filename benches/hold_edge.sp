lorikeet-rx core current after the sense supply turns off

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

* HOLD: a DC part for the held operating point, and the edge at 100 ns
.param edge=100n
vhold_held hold hold_step 0
vhold_step hold_step 0 pwl(0 0 {edge} 0 {edge + 100p} {vdd})

* RF ports, 50 ohm
rsource rfin 0 50
rload rfout 0 50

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

* held operating point, the value the current settles to
alter vhold_held dc = $supply
op
let held_core_ma = -1000 * i(vvddrf)
print held_core_ma
* Carry the held values as variables, because vectors stay in the op's plot.
set held_core = $&held_core_ma
let value = v(x1.vb2)
set held_vb2 = $&value
let value = v(x1.s2)
set held_s2 = $&value
alter vhold_held dc = 0

* the edge, with the sense on before it
tran 1n 1.3u 0 5n

meas tran packet_core find i(vvddrf) at=700n
meas tran vb2_min min v(x1.vb2) from=100n to=1.3u
meas tran s2_min min v(x1.s2) from=100n to=1.3u

* current 0.6 us after HOLD rises against the held value
* A failed measurement leaves its vector undefined, so the print below fails
* and the bench gives no figure at all.
let packet_core_ma = -1000 * packet_core
let settle_error_pct = 100 * (packet_core_ma / $held_core - 1)
let vb2_kick_mv = 1000 * (vb2_min - $held_vb2)
let s2_kick_mv = 1000 * (s2_min - $held_s2)
print packet_core_ma settle_error_pct vb2_kick_mv s2_kick_mv
.endc

.end
