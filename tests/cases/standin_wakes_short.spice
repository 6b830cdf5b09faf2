* Hand-written behavioural stand-in: a follower that is off until 13 us and then closes on its input
* with a pole of 0.2 us, but 10 mV short of it
.subckt sensor_buffer inp inn out vdd vss
Venable enable vss pwl(0 0 13u 0 13.001u 1)
Bgm vss node I = v(enable)*5u*(v(inp) - v(inn) - 10m)
Cnode node vss 1p
Rleak node vss 1e12
Eout out vss node vss 1
.ends sensor_buffer
