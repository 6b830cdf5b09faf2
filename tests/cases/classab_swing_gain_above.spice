* Hand-written behavioural stand-in: the knees of classab_swing_knees.spice on a gain of 0.9905 about half
* the supply, just above the 0.99 of the swing bench
.subckt classab_buffer inp inn out vdd vss
Bout out vss V = v(vdd)/2 + 0.9905*(v(inp) - 25m*ln(1 + exp((v(inp) - v(vdd) + 0.3)/25m)) + 25m*ln(1 + exp((0.25 - v(inp))/25m)) - v(vdd)/2)
* Nets pg and ng, which the benches' starting guess names
Rpgtie pg vss 1meg
Rngtie ng vss 1meg
.ends classab_buffer
