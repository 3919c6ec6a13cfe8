* stand-in for the kit's NMOS as the bench's thermometer, 0.2 V at 27 C on 1 uA, -0.8 mV/K

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
rdiode d s 200k tc1=-4e-3
.ends sg13_lv_nmos
