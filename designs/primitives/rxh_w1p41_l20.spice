* rxh_w1p41_l20
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt rxh_w1p41_l20 r0 r1 b
XD1 r0 r1 b sky130_fd_pr__res_xhigh_po_1p41 L=20
.ends rxh_w1p41_l20
