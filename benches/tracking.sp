lorikeet-rx tracking across a supply step

* host reference current, rising with the supply
.param iref_final=150u
xhost vhost iref 0 host_iref iref0=0 delay=0 rise=2u ifinal={iref_final}

.include $ROOT/benches/startup_harness.spice

* calibrate at the corner's supply, track from 9 us, step to 1.32 V at 13 us
* These lines follow the harness, so they replace its defaults.
.param supply_final=1.32
.param track_start=9u
.param step_start=13u
.param track_stop=26u
.param tone_start=28u

.end
