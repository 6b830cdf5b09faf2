* mim_w25_l25
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt mim_w25_l25 c0 c1
XD1 c0 c1 sky130_fd_pr__cap_mim_m3_1 W=25 L=25
.ends mim_w25_l25
