* mim_w2_l2
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt mim_w2_l2 c0 c1
XD1 c0 c1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends mim_w2_l2
