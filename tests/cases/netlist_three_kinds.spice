** Expected output of ondel.netlist for the block three_kinds in tests/test_netlist.py, written out
** by hand from the kit's device names and parameters. The test drops these '**' lines; the rest,
** the writer's own header included, is what the writer must print.
** ad, as, pd and ps: M1 has 2.5 um fingers, 2 drain and 3 source strips reaching 0.285 um, so
** ad = 2*2.5*0.285, pd = 2*2*(2.5 + 0.285). MP has one 0.42 um drain strip and two source strips.
* three_kinds
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt three_kinds inp out vss
XM1 out inp vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=4 ad=1.425 as=2.1375 pd=11.14 ps=16.71
XM2 out inp vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=4 ad=1.425 as=2.1375 pd=11.14 ps=16.71
XRZ out mid vss sky130_fd_pr__res_xhigh_po_1p41 L=20
XCC mid inp sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XMP out inp vss vss sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=2 ad=0.1197 as=0.2394 pd=1.41 ps=2.82
.ends three_kinds
