3 dB T-pad between the noise bench's RF nodes
rseries1 rfin mid 8.55
rshunt mid 0 141.9
rseries2 mid rfout 8.55
