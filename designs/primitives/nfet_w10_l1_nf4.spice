* nfet_w10_l1_nf4
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt nfet_w10_l1_nf4 d g s b
XD1 d g s b sky130_fd_pr__nfet_01v8 W=10 L=1 nf=4 ad=1.425 as=2.1375 pd=11.14 ps=16.71
.ends nfet_w10_l1_nf4
