lorikeet-rx trim DAC code ramp, core and replica current at every code

.include $ROOT/spice/lorikeet_rx.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/benches/host_iref.spice

* supplies, reference current and ports
vvdd vdd 0 {vdd}
vvddrf vddrf 0 {vdd}
* host reference current from its own supply
vhost vhost 0 {vdd}
xhost vhost iref 0 host_iref
rsource rfin 0 50
rload rfout 0 50
vclk clk 0 0
ven en 0 0
vhold hold 0 0

* code as one swept source, 0 to 63
vcode code 0 0

* code bits as CMOS levels, the Gray code of the rounded sweep index
* Consecutive points differ in one bit, so fewer of them fall back to gmin
* stepping at ff_cold than in binary order. KLU is left out, because it
* fails the first operating point at ff_cold.
bcode0 code0 0 v = v(vdd)*abs((floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2)) - (floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4)))
bcode1 code1 0 v = v(vdd)*abs((floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4)) - (floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8)))
bcode2 code2 0 v = v(vdd)*abs((floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8)) - (floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16)))
bcode3 code3 0 v = v(vdd)*abs((floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16)) - (floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32)))
bcode4 code4 0 v = v(vdd)*abs((floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32)) - (floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64)))
bcode5 code5 0 v = v(vdd)*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))

x1 vdd vddrf 0 0 rfin rfout iref clk en dec code0 code1 code2 code3 code4 code5 hold
+ lorikeet_rx_afe

.save v(vdd) v(code) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vvddrf)
+ v(x1.rep) v(x1.vb1) v(x1.vb2) v(x1.s2) v(x1.ref)

.control
* Turn off the transient fallback of the operating point, so a code that
* never solves stops the sweep instead of keeping where a transient left it.
optran 1 1 1 0 0 0

* Sweep the code in one DC analysis. Each point starts from the last one's
* solution, where a fresh operating point took several seconds of gmin
* stepping on the extracted core.
dc vcode 0 63 1

* judge nothing unless all 64 codes solved, each code once
* The sweep visits the codes in Gray order, so each is put back in its place.
let dac_monotonic = 0
let points = length(v(code))
let dac_code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/v(vdd)
let core = 0*vector(64)
let replica_drop = 0*vector(64)
let seen = 0*vector(64)
let bit_error = 0
let at32 = -1
let index = 0
while index < points
  let code = floor(dac_code[index] + 0.5)
  let bit_error = max(bit_error, abs(dac_code[index] - code))
  let core[code] = -i(vvddrf)[index]
  let replica_drop[code] = v(vdd)[index] - v(x1.rep)[index]
  let seen[code] = seen[code] + 1
  if code = 32
    let at32 = index
  end
  let index = index + 1
end
if points = 64 & bit_error < 1e-6 & vecmin(seen) = 1 & vecmax(seen) = 1
  * steps against the current at code 32
  let steps = 100*(core[1,63] - core[0,62])/core[32]
  let dac_min_step_pct = vecmin(steps)
  let dac_max_step_pct = vecmax(steps)
  * the drop on Rrep follows the replica current
  let replica_steps = replica_drop[1,63] - replica_drop[0,62]
  let replica_min_step_pct = 100*vecmin(replica_steps)/replica_drop[32]
  let dac_monotonic = (dac_min_step_pct gt 0) & (replica_min_step_pct gt 0)
  let dac_span_low_pct = 100*(core[0]/core[32] - 1)
  let dac_span_high_pct = 100*(core[63]/core[32] - 1)
  let core_code32_ma = 1e3*core[32]
  echo "dac_monotonic = $&dac_monotonic"
  echo "dac_min_step_pct = $&dac_min_step_pct"
  echo "dac_max_step_pct = $&dac_max_step_pct"
  echo "replica_min_step_pct = $&replica_min_step_pct"
  echo "dac_span_low_pct = $&dac_span_low_pct"
  echo "dac_span_high_pct = $&dac_span_high_pct"
  echo "core_code32_ma = $&core_code32_ma"

  * bias voltages at code 32
  let vb1_code32 = v(x1.vb1)[at32]
  let vb2_code32 = v(x1.vb2)[at32]
  let s2_code32 = v(x1.s2)[at32]
  let ref_code32 = v(x1.ref)[at32]
  let rep_code32 = v(x1.rep)[at32]
  echo "vb1_code32 = $&vb1_code32"
  echo "vb2_code32 = $&vb2_code32"
  echo "s2_code32 = $&s2_code32"
  echo "ref_code32 = $&ref_code32"
  echo "rep_code32 = $&rep_code32"
else
  echo "Error: DAC sweep solved $&points of 64 codes, bit error $&bit_error"
end
.endc

.end
