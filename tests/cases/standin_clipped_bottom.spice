* Hand-written behavioural stand-in: a 20 ns pole that follows its input, and an output clipped 230 mV below
* half the supply, with +1 mV added after the clip
.subckt sensor_buffer inp inn out vdd vss
Bgm vss node I = 50u*(v(inp) - v(node))
Cnode node vss 1p
Bout out vss V = max(v(node), v(vdd)/2 - 0.23) + 1m
.ends sensor_buffer
