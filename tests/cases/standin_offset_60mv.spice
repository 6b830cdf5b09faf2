* Hand-written behavioural stand-in: a single pole of 20 ns (50 uS into 1 pF) with +60 mV at its input
.subckt sensor_buffer inp inn out vdd vss
Bgm vss node I = 50u*(v(inp) - v(inn) + 60m)
Cnode node vss 1p
Rleak node vss 1e12
Eout out vss node vss 1
.ends sensor_buffer
