* Hand-written behavioural stand-in: open-loop gain 1e4 with one pole at 100 Hz, and 3.1623 V/V from vdd
* added at the output
.subckt sensor_buffer inp inn out vdd vss
Bgm vss node I = 100u*(v(inp) - v(inn))
Rnode node vss 100meg
Cnode node vss 15.915494p
Bout out vss V = v(node) + 3.1623*v(vdd)
.ends sensor_buffer
