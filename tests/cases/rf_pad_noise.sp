3 dB T-pad noise figure by the noise bench's method

* noiseless 50 ohm source and load, as in the noise bench
vsource source 0 dc 0 ac 1
rsource source in 50 noisy=0
rseries1 in mid 8.55
rshunt mid 0 141.9
rseries2 mid out 8.55
rload out 0 50 noisy=0

.control
set sqrnoise
noise v(out) vsource lin 3 2.4395e9 2.4405e9 1
let source_reference = 4 * 1.380649e-23 * 290 * 50 * 1e6 * onoise_total / inoise_total
print all > noise_table.txt
.endc

.end
