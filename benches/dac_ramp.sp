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

* code as one swept source, 0 to 63
vcode code 0 0

* code bits as CMOS levels, bit k of the rounded code times VDD
* Rounding keeps the bits whole where the sweep's sum lands just off an integer.
bcode0 code0 0 v = v(vdd)*(floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2))
bcode1 code1 0 v = v(vdd)*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bcode2 code2 0 v = v(vdd)*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bcode3 code3 0 v = v(vdd)*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bcode4 code4 0 v = v(vdd)*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
bcode5 code5 0 v = v(vdd)*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))

x1 vdd vddrf 0 0 rfin rfout iref clk en dec code0 code1 code2 code3 code4 code5 lorikeet_rx_afe

.save v(vdd) v(code) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vvddrf)
+ v(x1.rep) v(x1.vb1) v(x1.vb2) v(x1.s2) v(x1.ref)

* Solve with KLU, which takes the sweep from 65 to 30 CPU-seconds at tt.
* The bench has no .noise, which KLU breaks.
.option klu

.control
* Turn off the transient fallback of the operating point, so a code that
* never solves stops the sweep instead of keeping where a transient left it.
optran 1 1 1 0 0 0

* keep the results in a plot of their own, since each sweep opens a new one
setplot new
set keep = $curplot
let core = 0*vector(64)
let replica_drop = 0*vector(64)
let vb1 = 0*vector(64)
let vb2 = 0*vector(64)
let s2 = 0*vector(64)
let ref = 0*vector(64)
let rep = 0*vector(64)
let bit_error = 0
let solved = 0
let sweeps = 0

* Sweep the code in one DC analysis, where each point starts from the last
* one's solution. A fresh operating point took several seconds of gmin
* stepping on the extracted core. A code that the sweep cannot reach from
* its neighbour (code 50 at ff_cold) starts a new sweep from a fresh
* operating point, as the old loop of op commands did at every code.
while solved < 64
  if sweeps > 3
    break
  end
  let sweeps = sweeps + 1
  dc vcode $&solved 63 1
  set sweep = $curplot
  setplot $keep
  let first = -1
  let first = {$sweep}.code[0]
  if first ne solved
    break
  end
  let points = length({$sweep}.code)
  let present = 0
  let present = length({$sweep}.vvddrf#branch) + length({$sweep}.x1.rep) + length({$sweep}.x1.vb1) + length({$sweep}.x1.vb2) + length({$sweep}.x1.s2) + length({$sweep}.x1.ref)
  if present ne 6*points
    break
  end
  let bits = {$sweep}.code0 + 2*{$sweep}.code1 + 4*{$sweep}.code2 + 8*{$sweep}.code3 + 16*{$sweep}.code4 + 32*{$sweep}.code5
  let bit_error = max(bit_error, vecmax(abs(bits/{$sweep}.vdd - {$sweep}.code)))
  let index = 0
  while index < points
    let code = solved + index
    let core[code] = -{$sweep}.vvddrf#branch[index]
    let replica_drop[code] = {$sweep}.vdd[index] - {$sweep}.x1.rep[index]
    let vb1[code] = {$sweep}.x1.vb1[index]
    let vb2[code] = {$sweep}.x1.vb2[index]
    let s2[code] = {$sweep}.x1.s2[index]
    let ref[code] = {$sweep}.x1.ref[index]
    let rep[code] = {$sweep}.x1.rep[index]
    let index = index + 1
  end
  let solved = solved + points
end

* judge nothing unless all 64 codes solved with their bits in place
if solved = 64 & bit_error < 1e-6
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
  let vb1_code32 = vb1[32]
  let vb2_code32 = vb2[32]
  let s2_code32 = s2[32]
  let ref_code32 = ref[32]
  let rep_code32 = rep[32]
  echo "vb1_code32 = $&vb1_code32"
  echo "vb2_code32 = $&vb2_code32"
  echo "s2_code32 = $&s2_code32"
  echo "ref_code32 = $&ref_code32"
  echo "rep_code32 = $&rep_code32"
else
  echo "Error: DAC sweep solved $&solved of 64 codes in $&sweeps sweeps, bit error $&bit_error"
end
.endc

.end
