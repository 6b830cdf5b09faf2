* rxh_w0p35_l0p51
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt rxh_w0p35_l0p51 r0 r1 b
XD1 r0 r1 b sky130_fd_pr__res_xhigh_po_0p35 L=0.51
.ends rxh_w0p35_l0p51
