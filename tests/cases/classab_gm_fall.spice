* Hand-written behavioural stand-in: an integrator follower whose transconductance steps from 60 uS to
* 40 uS about a common mode of 0.8 V, as 50u - 10u*tanh((v(inp) - 0.8)/50m), into 1 Gohm and 1 pF
.subckt classab_buffer inp inn out vdd vss
Bgm vss node I = (50u - 10u*tanh((v(inp) - 0.8)/50m))*(v(inp) - v(inn))
Rnode node vss 1g
Cnode node vss 1p
Eout out vss node vss 1
* Nets pg and ng, which the benches' starting guess names
Rpgtie pg vss 1meg
Rngtie ng vss 1meg
.ends classab_buffer
