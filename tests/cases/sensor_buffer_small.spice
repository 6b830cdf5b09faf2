* sensor_buffer
* Written by hand from tests/cases/sizing_small.toml and the circuit's table, as ondel build must give it.
** ad, as, pd and ps of a transistor with nf fingers of width wf: int((nf+1)/2) drain strips and
** int((nf+2)/2) source strips, each 0.285 um long, ad = drains*wf*0.285, pd = 2*drains*(wf + 0.285),
** and as, ps with the source strips. M1: wf = 2, nf = 2, one drain and two sources, ad = 0.57,
** as = 1.14, pd = 4.57, ps = 9.14. M6: wf = 2, nf = 3, two of each. MB2: wf = 1, nf = 4, two drains
** and three sources.
.subckt sensor_buffer inp inn out vdd vss
XM1 mirror inn tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.57 as=1.14 pd=4.57 ps=9.14
XM2 first inp tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.57 as=1.14 pd=4.57 ps=9.14
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=2 ad=0.4275 as=0.855 pd=3.57 ps=7.14
XM4 first mirror vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=2 ad=0.4275 as=0.855 pd=3.57 ps=7.14
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.285 as=0.57 pd=2.57 ps=5.14
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.5 nf=3 ad=1.14 as=1.14 pd=9.14 ps=9.14
XM7 out nbias vss vss sky130_fd_pr__nfet_01v8 W=3 L=1 nf=3 ad=0.57 as=0.57 pd=5.14 ps=5.14
XCC comp out sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCC2 comp out sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XRZ first comp vss sky130_fd_pr__res_xhigh_po_0p69 L=3
XMB1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMB2 pbias ncore nsrc vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=0.57 as=0.855 pd=5.14 ps=7.71
XRB nsrc vss vss sky130_fd_pr__res_xhigh_po_0p69 L=10
XMB3 ncore pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2 ad=0.285 as=0.57 pd=2.57 ps=5.14
XMB4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2 ad=0.285 as=0.57 pd=2.57 ps=5.14
XMB5 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2 ad=0.285 as=0.57 pd=2.57 ps=5.14
XMB6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMS1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS3 start vss pull2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS4 start nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMS5 pbias start vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
XMDI1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMDI2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMDM1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 nf=1 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
XMDM2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 nf=1 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
XMDS1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMDS2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMDB1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMDB2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMDC1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMDC2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
.ends sensor_buffer
