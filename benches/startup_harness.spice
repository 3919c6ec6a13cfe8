* lorikeet-rx start-up harness
.include $ROOT/spice/lorikeet_rx.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/sar_cal_cosim.spice
.include $ROOT/benches/host_iref.spice

* supplies ramp in 2 us from a low source resistance
* A tracking deck steps them to supply_final in 1 us from step_start. The
* default step comes after every run's end.
.param supply_final={vdd}
.param step_start=1
vvdd vdd_source 0 pwl(0 0 2u {vdd} {step_start} {vdd} {step_start + 1u} {supply_final})
rvdd vdd_source vdd 0.5
vvddrf vddrf_source 0 pwl(0 0 2u {vdd} {step_start} {vdd} {step_start + 1u} {supply_final})
rvddrf vddrf_source vddrf 0.5

* host supply for the reference source, ramped with VDD
vhost host_source 0 pwl(0 0 2u {vdd} {step_start} {vdd} {step_start + 1u} {supply_final})
rhost host_source vhost 0.5

* clock period and tone start, set by make clock-range
.param clock_period=250n
.param tone_start={2u + 24*clock_period + 0.55u}

* host clock with 150 ps edges, reset released after the ramp
vclk clk_source 0 pulse(0 {vdd} 0 150p 150p {clock_period/2 - 150p} {clock_period})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 2.1u 0 2.1002u {vdd})
rrst rst_source rst_n 100

* TRACK from the host, high from track_start to track_stop
* By default it never rises within a run.
.param track_start=1
.param track_stop=2
vtrack track_source 0 pwl(0 0 {track_start} 0 {track_start + 1n} {vdd} {track_stop} {vdd} {track_stop + 1n} 0)
rtrack track_source track 100

* -40 dBm at 2.44 GHz from 50 ohm for the last 36 ns, 50 ohm load
vrf rf_source 0 sin(0 6.32m 2.44g {tone_start} 0 0)
rrf rf_source rfin 50
rload rfout 0 50

x1 vdd vddrf 0 0 rfin rfout iref clk rst_n track done cal_fail lorikeet_rx

* measured nodes only
.save v(done) v(cal_fail) v(track) v(x1.hold) v(x1.en) v(vdd) v(vddrf) i(vvdd) i(vvddrf) v(iref) v(rf_source) v(rfout)
+ v(x1.code0) v(x1.code1) v(x1.code2) v(x1.code3) v(x1.code4) v(x1.code5)
+ v(x1.xafe.s2) v(x1.xafe.xcore.s2r) v(x1.xafe.rep) v(x1.xafe.ref)

* Solve with KLU, which halves the factor time here. KLU is kept out of
* the noise bench, where it breaks .noise.
* The co-simulated search makes ngspice cut trtol to 1, which doubles the
* steps of the tone window, so xtrtol restores the usual 7. Gear stays,
* because the trapezoidal rule stopped on a latch edge in a mismatch sample.
* At about 30 steps a period its damping reads the gain 0.4 dB low, which
* errs on the safe side of the gain rows.
.option klu xtrtol=7

* Cap the step at 5 ns. Truncation error control refines every clock edge
* and the tone, and a 1 ns cap gave the same code, currents and gain at tt
* for almost three times the CPU. The gain is read over the tone's last
* 49 cycles, at least 10 ns after it starts. The source sets no breakpoint
* at the tone's start, so the post sees it up to one 5 ns step late, and the
* tone runs 36 ns to leave room for that.
.tran 1n {tone_start + 36n} 0 5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata startup.dat v(done) v(cal_fail) v(track) v(x1.hold) v(x1.en) v(vdd) v(vddrf) i(vvdd) i(vvddrf) v(iref) v(rf_source) v(rfout)
+ v(x1.code0) v(x1.code1) v(x1.code2) v(x1.code3) v(x1.code4) v(x1.code5)
+ v(x1.xafe.s2) v(x1.xafe.xcore.s2r) v(x1.xafe.rep) v(x1.xafe.ref)
.endc

