* Hand-written behavioural stand-in: a transconductor clipped at 2.5 uA up and 5 uA down into 1 pF, then a buffer
.subckt sensor_buffer inp inn out vdd vss
Bgm vss node I = max(-5u, min(2.5u, 250u*(v(inp) - v(inn))))
Cnode node vss 1p
Rleak node vss 1e12
Eout out vss node vss 1
.ends sensor_buffer
