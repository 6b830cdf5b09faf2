* plvt_w8_l2_nf2
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt plvt_w8_l2_nf2 d g s b
XD1 d g s b sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.14 as=2.28 pd=8.57 ps=17.14
.ends plvt_w8_l2_nf2
