* Hand-written behavioural stand-in: an output held 100 mV above half the supply, whatever the input
.subckt sensor_buffer inp inn out vdd vss
Bout out vss V = v(vdd)/2 + 0.1
Rinp inp vss 1e12
.ends sensor_buffer
