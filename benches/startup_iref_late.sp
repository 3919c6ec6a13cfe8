lorikeet-rx start-up with RST_N released before IREF

* The host releases RST_N at 2.1 us but its reference arrives only after
* DONE. This breaks the host's condition on RST_N, to show what it guards.
xhost vhost iref 0 host_iref iref0=0 delay=7.9u rise=0.1u

.include $ROOT/benches/startup_harness.spice

.end
