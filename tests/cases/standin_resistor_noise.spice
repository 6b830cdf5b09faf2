* Hand-written behavioural stand-in: a noiseless follower of 1e6 open-loop gain whose input carries the
* thermal noise of 10 kOhm shunted by 1.5915494 nF, so its density falls past 10 kHz
.subckt sensor_buffer inp inn out vdd vss
Rnoise hiss vss 10k
Cnoise hiss vss 1.5915494n
Bout out vss V = 1e6*(v(inp) + v(hiss) - v(inn))
.ends sensor_buffer
