lorikeet-rx start-up, calibration and first tone

* host reference current, rising with the supply
iiref 0 iref pwl(0 0 2u 150u)

.include $ROOT/benches/startup_harness.spice

.end
