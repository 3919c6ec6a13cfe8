sa_comparator decisions at +/-1 mV, hold with EN low, and delay

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply
vvdd vdd 0 {vdd}

* inputs at VDD - 0.4 V through the sense resistors' impedance
* The difference changes in the middle of each low phase. Firings 0 to 11
* see -, +, -, -, +, +, -, +, -, -, +, + (1 mV), so both orders occur.
.param vcm={vdd-0.4} dh=0.5m
vinp inp_source 0 pwl(0 {vcm-dh}
+ 387n {vcm-dh} 388n {vcm+dh}  637n {vcm+dh} 638n {vcm-dh}
+ 1137n {vcm-dh} 1138n {vcm+dh} 1637n {vcm+dh} 1638n {vcm-dh}
+ 1887n {vcm-dh} 1888n {vcm+dh} 2137n {vcm+dh} 2138n {vcm-dh}
+ 2637n {vcm-dh} 2638n {vcm+dh})
vinn inn_source 0 pwl(0 {vcm+dh}
+ 387n {vcm+dh} 388n {vcm-dh}  637n {vcm-dh} 638n {vcm+dh}
+ 1137n {vcm+dh} 1138n {vcm-dh} 1637n {vcm-dh} 1638n {vcm+dh}
+ 1887n {vcm+dh} 1888n {vcm-dh} 2137n {vcm-dh} 2138n {vcm+dh}
+ 2637n {vcm+dh} 2638n {vcm-dh})
xrinp inp_source inp 0 rppd w=1u l=10u b=0
xrinn inn_source inn 0 rppd w=1u l=10u b=0
xcinp inp 0 cap_cmim w=15u l=15u
xcinn inn 0 cap_cmim w=15u l=15u

* 4 MHz clock, first rising edge at 200 ns, through a std-cell buffer
vclk clk_source 0 pulse(0 {vdd} 200n 150p 150p 124.85n 250n)
rclk clk_source clk_drive 100
xbufclk clk clk_drive vdd 0 sg13g2_buf_2
xwclk clk 0 cparasitic c=30f

* enable, low around firings 8 and 10, changed only while CLK is low
ven en_source 0 pwl(0 {vdd} 2137n {vdd} 2138n 0 2387n 0 2388n {vdd}
+ 2637n {vdd} 2638n 0 2887n 0 2888n {vdd})
ren en_source en_drive 100
xbufen en en_drive vdd 0 sg13g2_buf_2
xwen en 0 cparasitic c=30f

* device under test, loaded by the logic's input
xdut inp inn clk en out vdd 0 sa_comparator
xload load_out out vdd 0 sg13g2_buf_2
xwout out 0 cparasitic c=20f

.save v(out) v(clk) v(vdd) i(vvdd) v(inp) v(inn)
.tran 0.1n 3.25u 0 1n

.control
run
meas tran vsup find v(vdd) at=100n

* sample OUT just before each falling edge, where the logic reads it
meas tran out0 find v(out) at=324n
meas tran out1 find v(out) at=574n
meas tran out2 find v(out) at=824n
meas tran out3 find v(out) at=1074n
meas tran out4 find v(out) at=1324n
meas tran out5 find v(out) at=1574n
meas tran out6 find v(out) at=1824n
meas tran out7 find v(out) at=2074n
meas tran out8 find v(out) at=2324n
meas tran out9 find v(out) at=2574n
meas tran out10 find v(out) at=2824n
meas tran out11 find v(out) at=3074n

* count wrong levels, firings 8 and 10 must hold the previous decision
let half = vsup/2
let errors = (out0 gt half) + (out1 lt half) + (out2 gt half) + (out3 gt half)
let errors = errors + (out4 lt half) + (out5 lt half) + (out6 gt half) + (out7 lt half)
let errors = errors + (out8 lt half) + (out9 gt half) + (out10 gt half) + (out11 lt half)
echo "cmp_errors = $&errors"

* delay from the CLK pin's rising edge to OUT at every toggle
meas tran delay1 trig v(clk) val=half rise=1 td=440n targ v(out) val=half rise=1 td=440n
meas tran delay2 trig v(clk) val=half rise=1 td=690n targ v(out) val=half fall=1 td=690n
meas tran delay4 trig v(clk) val=half rise=1 td=1190n targ v(out) val=half rise=1 td=1190n
meas tran delay6 trig v(clk) val=half rise=1 td=1690n targ v(out) val=half fall=1 td=1690n
meas tran delay7 trig v(clk) val=half rise=1 td=1940n targ v(out) val=half rise=1 td=1940n
meas tran delay9 trig v(clk) val=half rise=1 td=2440n targ v(out) val=half fall=1 td=2440n
meas tran delay11 trig v(clk) val=half rise=1 td=2940n targ v(out) val=half rise=1 td=2940n
let delays = vector(7)
let delays[0] = delay1
let delays[1] = delay2
let delays[2] = delay4
let delays[3] = delay6
let delays[4] = delay7
let delays[5] = delay9
let delays[6] = delay11
let delay_ns = 1e9*vecmax(delays)
echo "cmp_delay_ns = $&delay_ns"

* supply current with EN low and CLK running, after the input step at 2138 ns
meas tran idle avg i(vvdd) from=2200n to=2380n
let idle_ua = -1e6*idle
echo "cmp_idle_ua = $&idle_ua"
.endc

.end
