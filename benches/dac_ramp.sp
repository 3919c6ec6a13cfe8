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

* code bits as CMOS levels, set in .control
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}

x1 vdd vddrf 0 0 rfin rfout iref clk en dec code0 code1 code2 code3 code4 code5 lorikeet_rx_afe

.control
op
set cur = $curplot

* keep the results in a plot of their own, since each op opens a new one
setplot new
set keep = $curplot
let vsup = {$cur}.vdd
* start from flat values, so a sweep whose operating points never land reads 0
let core = 0*vector(64)
let replica_drop = 0*vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = vsup*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    if bit = 0
      alter vcode0 dc = level
    end
    if bit = 1
      alter vcode1 dc = level
    end
    if bit = 2
      alter vcode2 dc = level
    end
    if bit = 3
      alter vcode3 dc = level
    end
    if bit = 4
      alter vcode4 dc = level
    end
    if bit = 5
      alter vcode5 dc = level
    end
    let bit = bit + 1
  end
  op
  set cur = $curplot
  setplot $keep
  let core[code] = -{$cur}.vvddrf#branch
  let replica_drop[code] = {$cur}.vdd - {$cur}.x1.rep
  let code = code + 1
end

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
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = vsup
op
let vb1_code32 = v(x1.vb1)
let vb2_code32 = v(x1.vb2)
let s2_code32 = v(x1.s2)
let ref_code32 = v(x1.ref)
let rep_code32 = v(x1.rep)
echo "vb1_code32 = $&vb1_code32"
echo "vb2_code32 = $&vb2_code32"
echo "s2_code32 = $&s2_code32"
echo "ref_code32 = $&ref_code32"
echo "rep_code32 = $&rep_code32"
.endc

.end
