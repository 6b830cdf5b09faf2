* nfet_w10_l1_nf4
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt nfet_w10_l1_nf4 d g s b
XD1 d g s b sky130_fd_pr__nfet_01v8 W=10 L=1 nf=4
.ends nfet_w10_l1_nf4
