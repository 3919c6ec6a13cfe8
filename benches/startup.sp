lorikeet-rx start-up, calibration and first tone

* host reference current, rising with the supply
xhost vhost iref 0 host_iref iref0=0 delay=0 rise=2u

.include $ROOT/benches/startup_harness.spice

.end
