* Host reference current source

* The host's own reference is ideal; its output is a cascoded PMOS mirror
* from VDD, so the IREF pin can never rise above the supply. At 1.08 V it
* holds 150 uA within 0.2% up to 0.70 V on the pin and within 1% up to 0.80 V.
.subckt host_iref VDD OUT VSS iref0=150u delay=0 rise=2u ifinal=150u
ireference ref VSS pwl(0 {iref0} {delay+1p} {iref0} {delay+rise} {ifinal})
ibias casbias VSS pwl(0 {iref0/3} {delay+1p} {iref0/3} {delay+rise} {ifinal/3})

* cascode bias, a narrow diode
xmh4 casbias casbias VDD VDD sg13_lv_pmos w=10u l=1u ng=1

* input side, cascoded diode
xmh1 mid1 ref VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xmh5 ref casbias mid1 VDD sg13_lv_pmos w=160u l=1u ng=16

* output side
xmh2 mid2 ref VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xmh3 OUT casbias mid2 VDD sg13_lv_pmos w=160u l=1u ng=16
.ends host_iref
