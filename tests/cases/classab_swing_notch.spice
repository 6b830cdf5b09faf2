* Hand-written behavioural stand-in: the knees of classab_swing_knees.spice with a dip in gain to 0.97 at
* 1.2 V input, 20 mV wide, from a term -0.03*w*tanh((u - 1.2)/w), after which the gain recovers
.subckt classab_buffer inp inn out vdd vss
Bout out vss V = v(inp) - 25m*ln(1 + exp((v(inp) - v(vdd) + 0.3)/25m)) + 25m*ln(1 + exp((0.25 - v(inp))/25m)) - 0.03*20m*tanh((v(inp) - 1.2)/20m)
* Nets pg and ng, which the benches' starting guess names
Rpgtie pg vss 1meg
Rngtie ng vss 1meg
.ends classab_buffer
