* Hand-written behavioural stand-in: a single pole of 20 ns (50 uS into 1 pF) whose output is clipped to
* 0.4173 V and 1.3123 V, so in unity gain its error reaches 10 mV at inputs of 0.4073 V and 1.3223 V
.subckt sensor_buffer inp inn out vdd vss
Bgm vss node I = 50u*(v(inp) - v(inn))
Cnode node vss 1p
Rleak node vss 1e12
Bout out vss V = min(max(v(node), 0.4173), 1.3123)
.ends sensor_buffer
