* Hand-written behavioural stand-in: a follower whose output bends off its input through soft knees at
* 0.25 V and 0.3 V below the supply, each 25 mV wide, so its gain is 1 - s((u - H)/w) - s((L - u)/w)
* with s the logistic function
.subckt classab_buffer inp inn out vdd vss
Bout out vss V = v(inp) - 25m*ln(1 + exp((v(inp) - v(vdd) + 0.3)/25m)) + 25m*ln(1 + exp((0.25 - v(inp))/25m))
* Nets pg and ng, which the benches' starting guess names
Rpgtie pg vss 1meg
Rngtie ng vss 1meg
.ends classab_buffer
