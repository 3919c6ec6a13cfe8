lorikeet-rx start-up with RST_N released before IREF

* The host releases RST_N at 2.1 us but its reference arrives only after
* DONE. This breaks the host's condition on RST_N, to show what it guards.
iiref 0 iref pwl(0 0 7.9u 0 8u 150u)

.include $ROOT/benches/startup_harness.spice

.end
