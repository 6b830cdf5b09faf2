* Hand-written behavioural stand-in: a follower with a pole of 20 ns (50 uS into 1 pF) that tracks the
* supply ramp from the start, 1.8 mV behind its input at 1.8 V
.subckt sensor_buffer inp inn out vdd vss
Bgm vss node I = 50u*(v(inp) - v(inn))
Cnode node vss 1p
Rleak node vss 1e12
Eout out vss node vss 1
.ends sensor_buffer
