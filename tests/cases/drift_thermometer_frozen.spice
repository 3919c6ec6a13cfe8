* stand-in thermometer that ignores temperature

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
rdiode d s 200k
.ends sg13_lv_nmos
