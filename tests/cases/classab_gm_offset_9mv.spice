* Hand-written behavioural stand-in: the step of classab_gm_rise.spice with an input offset that grows to
* 9 mV above a common mode of 1.62 V, as 4.5m*(1 + tanh((v(inp) - 1.62)/10m)), so at 1.7 V the inputs
* sit just under 10 mV apart
.subckt classab_buffer inp inn out vdd vss
Bgm vss node I = (50u + 10u*tanh((v(inp) - 0.8)/50m))*(v(inp) + 4.5m*(1 + tanh((v(inp) - 1.62)/10m)) - v(inn))
Rnode node vss 1g
Cnode node vss 1p
Eout out vss node vss 1
* Nets pg and ng, which the benches' starting guess names
Rpgtie pg vss 1meg
Rngtie ng vss 1meg
.ends classab_buffer
