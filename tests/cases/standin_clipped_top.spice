* Hand-written behavioural stand-in: a 20 ns pole that follows its input, and an output clipped 220 mV above
* half the supply, with +1 mV added after the clip
.subckt sensor_buffer inp inn out vdd vss
Bgm vss node I = 50u*(v(inp) - v(node))
Cnode node vss 1p
Bout out vss V = min(v(node), v(vdd)/2 + 0.22) + 1m
.ends sensor_buffer
