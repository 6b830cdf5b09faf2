* Hand-written behavioural stand-in: a follower that is off until 30 us, 20 us after the supply ramp,
* and then closes on its input with a pole of 0.2 us (5 uS into 1 pF)
.subckt sensor_buffer inp inn out vdd vss
Venable enable vss pwl(0 0 30u 0 30.001u 1)
Bgm vss node I = v(enable)*5u*(v(inp) - v(inn))
Cnode node vss 1p
Rleak node vss 1e12
Eout out vss node vss 1
.ends sensor_buffer
