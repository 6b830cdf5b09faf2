* plvt_w0p42_l0p35
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt plvt_w0p42_l0p35 d g s b
XD1 d g s b sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends plvt_w0p42_l0p35
