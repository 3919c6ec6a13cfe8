lorikeet-rx start-up, calibration and first tone

.include $ROOT/spice/lorikeet_rx.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/sar_cal_cosim.spice

* supplies ramp in 2 us from a low source resistance
vvdd vdd_source 0 pwl(0 0 2u {vdd})
rvdd vdd_source vdd 0.5
vvddrf vddrf_source 0 pwl(0 0 2u {vdd})
rvddrf vddrf_source vddrf 0.5

* host reference current, rising with the supply
iiref 0 iref pwl(0 0 2u 150u)

* 4 MHz clock with 150 ps edges, reset released after the ramp
vclk clk_source 0 pulse(0 {vdd} 0 150p 150p 124.85n 250n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 2.1u 0 2.1002u {vdd})
rrst rst_source rst_n 100

* -40 dBm at 2.44 GHz from 50 ohm for the last 100 ns, 50 ohm load
* The tone is a repeated 20-point PWL, not a SIN source, because its corners
* are breakpoints that keep the step under 21 ps while the 1 ns maximum step
* could alias 2.44 GHz. Its peak is raised by 1/sinc^2(1/20), so that the
* fundamental of the EMF is 6.32 mV.
.param tone_period=409.8360656p tone_step=0.3141592654
.param tone_peak={6.32m*(0.5*tone_step/sin(0.5*tone_step))*(0.5*tone_step/sin(0.5*tone_step))}
vrf rf_source 0 pwl(0 0
+ {1*tone_period/20} {tone_peak*sin(1*tone_step)} {2*tone_period/20} {tone_peak*sin(2*tone_step)} {3*tone_period/20} {tone_peak*sin(3*tone_step)}
+ {4*tone_period/20} {tone_peak*sin(4*tone_step)} {5*tone_period/20} {tone_peak*sin(5*tone_step)} {6*tone_period/20} {tone_peak*sin(6*tone_step)}
+ {7*tone_period/20} {tone_peak*sin(7*tone_step)} {8*tone_period/20} {tone_peak*sin(8*tone_step)} {9*tone_period/20} {tone_peak*sin(9*tone_step)}
+ {10*tone_period/20} {tone_peak*sin(10*tone_step)} {11*tone_period/20} {tone_peak*sin(11*tone_step)} {12*tone_period/20} {tone_peak*sin(12*tone_step)}
+ {13*tone_period/20} {tone_peak*sin(13*tone_step)} {14*tone_period/20} {tone_peak*sin(14*tone_step)} {15*tone_period/20} {tone_peak*sin(15*tone_step)}
+ {16*tone_period/20} {tone_peak*sin(16*tone_step)} {17*tone_period/20} {tone_peak*sin(17*tone_step)} {18*tone_period/20} {tone_peak*sin(18*tone_step)}
+ {19*tone_period/20} {tone_peak*sin(19*tone_step)}
+ {tone_period} 0) r=0 td=8.55u
rrf rf_source rfin 50
rload rfout 0 50

x1 vdd vddrf 0 rfin rfout iref clk rst_n done lorikeet_rx

* measured nodes only
.save v(done) v(x1.en) v(vdd) v(vddrf) i(vvdd) i(vvddrf) v(iref) v(rf_source) v(rfout)
+ v(x1.code0) v(x1.code1) v(x1.code2) v(x1.code3) v(x1.code4) v(x1.code5)
+ v(x1.xafe.s2) v(x1.xafe.xcore.s2r)
+ @n.x1.xafe.xcore.xm2r1.nsg13_lv_nmos[vds] @n.x1.xafe.xcore.xm2r1.nsg13_lv_nmos[vdss]

* Solve with KLU, which halves the factor time here. KLU is kept out of
* the noise bench, where it breaks .noise.
.option klu

* Cap the step at 1 ns for the search. The tone's breakpoints refine it
* in the last 100 ns.
.tran 1n 8.65u 0 1n

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata startup.dat v(done) v(x1.en) v(vdd) v(vddrf) i(vvdd) i(vvddrf) v(iref) v(rf_source) v(rfout)
+ v(x1.code0) v(x1.code1) v(x1.code2) v(x1.code3) v(x1.code4) v(x1.code5)
+ v(x1.xafe.s2) v(x1.xafe.xcore.s2r)
+ @n.x1.xafe.xcore.xm2r1.nsg13_lv_nmos[vds] @n.x1.xafe.xcore.xm2r1.nsg13_lv_nmos[vdss]
.endc

.end
