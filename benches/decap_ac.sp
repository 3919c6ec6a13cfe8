lorikeet-rx VDDRF decoupling impedance

.include $ROOT/spice/lna_core.spice

* VDDRF at the supply with the AC drive, every other port on ground
vvddrf vddrf 0 dc {vdd} ac 1
xcore 0 0 0 0 0 0 0 0 0 0 0 0 vddrf 0 0 lna_core

.control
* ngspice gives one point for lin 2, so the ends of lin 3 are read
ac lin 3 0.55e9 2.44e9

* series capacitance and resistance of the port's impedance
let z = v(vddrf) / (-i(vvddrf))
let farads = -1 / (2 * pi * real(frequency) * imag(z))
let decap_c_pf_0g55 = 1e12 * farads[0]
let decap_c_pf_2g44 = 1e12 * farads[2]
let decap_esr_mohm_0g55 = 1e3 * real(z[0])
let decap_esr_mohm_2g44 = 1e3 * real(z[2])
print decap_c_pf_0g55 decap_c_pf_2g44 decap_esr_mohm_0g55 decap_esr_mohm_2g44
.endc

.end
