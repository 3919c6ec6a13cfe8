lorikeet-rx start-up, calibration and first tone

* host reference current, rising with the supply
* make iref-accuracy moves its final value
.param iref_final=150u
xhost vhost iref 0 host_iref iref0=0 delay=0 rise=2u ifinal={iref_final}

.include $ROOT/benches/startup_harness.spice

.end
