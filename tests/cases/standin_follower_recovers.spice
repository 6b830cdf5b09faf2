* Hand-written behavioural stand-in: an output that is the input clipped to 0.4173 V and 1.3123 V, except
* below 0.2 V where it is the input again, so its error in unity gain is above 10 mV from 0.2 V to
* 0.4073 V only. The output is set from inp alone, so that every input has an operating point.
.subckt sensor_buffer inp inn out vdd vss
Bout out vss V = v(inp) < 0.2 ? v(inp) : min(max(v(inp), 0.4173), 1.3123)
.ends sensor_buffer
