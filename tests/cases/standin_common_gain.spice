* Hand-written behavioural stand-in: open-loop gain 1e4 with one pole at 100 Hz, and a flat common-mode
* gain of 0.5 V/V
.subckt sensor_buffer inp inn out vdd vss
Bgm vss node I = 100u*(v(inp) - v(inn))
Rnode node vss 100meg
Cnode node vss 15.915494p
Bout out vss V = v(node) + 0.5*(v(inp) + v(inn))/2
.ends sensor_buffer
