lorikeet-rx S-parameters in a package, after the trim search

.include $ROOT/spice/lorikeet_rx.spice
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/sa_comparator.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/benches/host_iref.spice

* package model, node 0 is the board's ground and vss the macro's
* vss_l is swept by make ground-sweep, with a bond wire's 0.5 ohm a nH
.param vss_l=1n
.param vss_r={0.5 * vss_l / 1n}
* load_on_board=1 returns RFOUT's load on the board's ground instead of vss,
* through a pair of 1 mohm and 1 Gohm resistors below
.param load_on_board=0

* bond wires of RFIN and VSSLS, drawn here and taken out of Lg's and Ls's coils
.param wire_l=1n wire_r=0.5
* Ls's tolerance, a factor on coil and wire together
.param ls_scale=1
* pad and ESD capacitance at RFIN, S1 and VSSLS, an estimate
.param pad_c=150f

* supplies and ground through bond wires, 1 nH and 0.5 ohm each
vvdd vdd_source 0 {vdd}
lvdd vdd_source vdd_wire 1n
rvdd vdd_wire vdd 0.5
vvddrf vddrf_source 0 {vdd}
lvddrf vddrf_source vddrf_wire 1n
rvddrf vddrf_wire vddrf 0.5
* keep 1 fH and 1 uohm at the sweep's 0 nH, to avoid zero-valued elements
lvss 0 vss_wire {max(vss_l, 1e-15)}
rvss vss_wire vss {max(vss_r, 1e-6)}

* host reference current from its own supply on the board
vhost vhost 0 {vdd}
xhost vhost iref 0 host_iref

* clock and enable held low by the logic on the macro's ground
vclk clk_source vss 0
rclk clk_source clk 1k
ven en_source vss 0
ren en_source en 1k

* code bits, set by the search below
vcode0 code0 vss 0
vcode1 code1 vss 0
vcode2 code2 vss 0
vcode3 code3 vss 0
vcode4 code4 vss 0
vcode5 code5 vss 0

* sense supply on for the search, off after it as with TRACK low
vhold hold vss 0

* RF ports, 50 ohm, the source on the board and the load as a mixer on the chip
vport1 rfin_source 0 dc 0 ac 1 portnum=1 z0=50
lrfin rfin_source rfin_wire {wire_l}
rrfin rfin_wire rfin {wire_r}

* Ls returns on VSSLS, bonded to the board beside the source
lvssls vssls vssls_wire {wire_l * ls_scale}
rvssls vssls_wire 0 {wire_r * ls_scale}
vport2 rfout load_return dc 0 portnum=2 z0=50
rreturn_macro load_return vss {1m + 1g * load_on_board}
rreturn_board load_return 0 {1m + 1g * (1 - load_on_board)}

x1 vdd vddrf vss vssls rfin rfout iref clk en dec code0 code1 code2 code3 code4 code5 hold
+ lorikeet_rx_afe lg_wire={wire_l} ls_wire={wire_l * ls_scale} ls_scale={ls_scale} pad_c={pad_c}

.control
op
let supply = v(vdd) - v(vss)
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
let vs2 = v(x1.s2) - v(vss)
let vss_mv = 1000 * v(vss)
print core_ma sense_mv vs2 vss_mv

* sense supply off, as after calibration with TRACK low
alter vhold dc = $supply
op
let hold_core_ma = -1000 * i(vvddrf)
print hold_core_ma

* coils as ngspice built them, to show that the instance parameters arrive
let lg_coil_nh = 1e9 * @l.x1.xind.llg[inductance]
let ls_coil_nh = 1e9 * @l.x1.xind.lls[inductance]
let pad_s1_ff = 1e15 * @c.x1.cpad_s1[capacitance]
print lg_coil_nh ls_coil_nh pad_s1_ff

* S-parameters from 0.1 to 10 GHz in 10 MHz steps
sp lin 991 0.1e9 10e9 0
let Rbase = 50
wrs2p sp.s2p
.endc

.end
