* pfet_w16_l1p6_nf4
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt pfet_w16_l1p6_nf4 d g s b
XD1 d g s b sky130_fd_pr__pfet_01v8 W=16 L=1.6 nf=4 ad=2.28 as=3.42 pd=17.14 ps=25.71
.ends pfet_w16_l1p6_nf4
