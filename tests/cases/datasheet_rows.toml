# rows for the datasheet table tests
[[spec]]
name = "gain"
figure = "sp.s21_db"
min = 11
unit = "dB"
about = "Gain"

[[spec]]
name = "noise"
figure = "noise.nf_db"
max = 4.5
unit = "dB"
about = "Noise figure"

[[spec]]
name = "intercept"
figure = "iip3.iip3_dbm"
min = -15
stretch = true
unit = "dBm"
about = "Intercept"
