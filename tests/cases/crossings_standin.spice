* Hand-written behavioural stand-in for the crossing study: a follower with a pole of 20 ns (50 uS
* into 1 pF), and RB's res_xhigh_po from vdd to vss, so that the card points have a resistor to swap
* and the supply current follows its temperature coefficient
.subckt sensor_buffer inp inn out vdd vss
Bgm vss node I = 50u*(v(inp) - v(inn))
Cnode node vss 1p
Rleak node vss 1e12
Eout out vss node vss 1
X91 vdd vss vss sky130_fd_pr__res_xhigh_po_1p41 l=83.475
.ends sensor_buffer
