lorikeet-rx code held across a supply step

* host reference current, rising with the supply
.param iref_final=150u
xhost vhost iref 0 host_iref iref0=0 delay=0 rise=2u ifinal={iref_final}

.include $ROOT/benches/startup_harness.spice

* calibrate at the corner's supply, TRACK low, step to 1.32 V at 13 us
* These lines follow the harness, so they replace its defaults.
.param supply_final=1.32
.param step_start=13u
.param tone_start=28u

.end
