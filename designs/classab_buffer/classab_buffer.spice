* classab_buffer
* Written by ondel build from the sizing.toml; do not edit.
.subckt classab_buffer inp inn out vdd vss
XMB1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMB2 pbias ncore nsrc vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.7 as=7.125 pd=42.28 ps=52.85
XRB nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41 L=25.12
XMB3 ncore pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMB4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMS1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=12 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=12 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS3 start vss pull2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=12 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMS4 start ncore vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.85 as=2.85 pd=20.57 ps=20.57
XMS5 pbias start vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMV1 vd vg vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMV2 vm vd vg vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XRV vg vss vss sky130_fd_pr__res_xhigh_po_1p41 L=196.105
XMV3 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMV4 vd vm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMVS vd vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMQS1 vabp ncore vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMQS2 vabp vg vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMQP1 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.23 L=0.5 nf=1 ad=0.9205 as=0.9205 pd=7.03 ps=7.03
XMQP2 vabp vabp rp vdd sky130_fd_pr__pfet_01v8_lvt W=21.375 L=1 nf=5 ad=3.6551 as=3.6551 pd=27.36 ps=27.36
XMQT1 vabn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMQT2 vabn vm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMQN1 rn rn vss vss sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 nf=1 ad=0.3705 as=0.3705 pd=3.17 ps=3.17
XMQN2 vabn vabn rn vss sky130_fd_pr__nfet_01v8_lvt W=2.595 L=1 nf=1 ad=0.7396 as=0.7396 pd=5.76 ps=5.76
XMCP bpc bpc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMCS bpc ncore vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMCN bnc bnc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMCT bnc pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XRS1 vdd vsw vss sky130_fd_pr__res_xhigh_po_0p35 L=60
XRS2 vsw vss vss sky130_fd_pr__res_xhigh_po_0p35 L=50
XMTP ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=4 nf=5 ad=4.275 as=4.275 pd=31.71 ps=31.71
XMP1 bl inn ptail vdd sky130_fd_pr__pfet_01v8_lvt W=170.1 L=2 nf=35 ad=24.9318 as=24.9318 pd=185.22 ps=185.22
XMP2 br inp ptail vdd sky130_fd_pr__pfet_01v8_lvt W=170.1 L=2 nf=35 ad=24.9318 as=24.9318 pd=185.22 ps=185.22
XMSW sw vsw ptail vdd sky130_fd_pr__pfet_01v8_lvt W=170.1 L=2 nf=35 ad=24.9318 as=24.9318 pd=185.22 ps=185.22
XMW1 sw sw vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMW2 ntail sw vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMN1 tl inn ntail vss sky130_fd_pr__nfet_01v8_lvt W=9.91 L=2 nf=2 ad=1.4122 as=2.8243 pd=10.48 ps=20.96
XMN2 tr inp ntail vss sky130_fd_pr__nfet_01v8_lvt W=9.91 L=2 nf=2 ad=1.4122 as=2.8243 pd=10.48 ps=20.96
XMP3 tl pbias vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=4 nf=6 ad=4.275 as=5.7 pd=31.71 ps=42.28
XMP4 tr pbias vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=4 nf=6 ad=4.275 as=5.7 pd=31.71 ps=42.28
XMP5 ml bpc tl vdd sky130_fd_pr__pfet_01v8_lvt W=5.68 L=1 nf=2 ad=0.8094 as=1.6188 pd=6.25 ps=12.5
XMP6 pg bpc tr vdd sky130_fd_pr__pfet_01v8_lvt W=5.68 L=1 nf=2 ad=0.8094 as=1.6188 pd=6.25 ps=12.5
XMN5 mb bnc bl vss sky130_fd_pr__nfet_01v8_lvt W=2.07 L=1 nf=1 ad=0.5899 as=0.5899 pd=4.71 ps=4.71
XMN6 ng bnc br vss sky130_fd_pr__nfet_01v8_lvt W=2.07 L=1 nf=1 ad=0.5899 as=0.5899 pd=4.71 ps=4.71
XMN3 bl mb vss vss sky130_fd_pr__nfet_01v8 W=16.32 L=4 nf=4 ad=2.3256 as=3.4884 pd=17.46 ps=26.19
XMN4 br mb vss vss sky130_fd_pr__nfet_01v8 W=16.32 L=4 nf=4 ad=2.3256 as=3.4884 pd=17.46 ps=26.19
XMFP mb vabp ml vdd sky130_fd_pr__pfet_01v8_lvt W=21.375 L=1 nf=5 ad=3.6551 as=3.6551 pd=27.36 ps=27.36
XMFN ml vabn mb vss sky130_fd_pr__nfet_01v8_lvt W=2.595 L=1 nf=1 ad=0.7396 as=0.7396 pd=5.76 ps=5.76
XMABP ng vabp pg vdd sky130_fd_pr__pfet_01v8_lvt W=21.375 L=1 nf=5 ad=3.6551 as=3.6551 pd=27.36 ps=27.36
XMABN pg vabn ng vss sky130_fd_pr__nfet_01v8_lvt W=2.595 L=1 nf=1 ad=0.7396 as=0.7396 pd=5.76 ps=5.76
XMOP out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16.15 L=0.5 nf=5 ad=2.7616 as=2.7616 pd=21.09 ps=21.09
XMON out ng vss vss sky130_fd_pr__nfet_01v8_lvt W=6.5 L=0.5 nf=5 ad=1.1115 as=1.1115 pd=9.51 ps=9.51
XCC1 c1 out sky130_fd_pr__cap_mim_m3_1 W=17.065 L=17.065
XRZ1 pg c1 vss sky130_fd_pr__res_xhigh_po_1p41 L=19.955
XCC2 c2 out sky130_fd_pr__cap_mim_m3_1 W=17.065 L=17.065
XRZ2 ng c2 vss sky130_fd_pr__res_xhigh_po_1p41 L=19.955
XMDP1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.86 L=2 nf=1 ad=1.3851 as=1.3851 pd=10.29 ps=10.29
XMDP2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.86 L=2 nf=1 ad=1.3851 as=1.3851 pd=10.29 ps=10.29
XMDN1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4.955 L=2 nf=1 ad=1.4122 as=1.4122 pd=10.48 ps=10.48
XMDN2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4.955 L=2 nf=1 ad=1.4122 as=1.4122 pd=10.48 ps=10.48
XMDW1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMDW2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMDK1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4.08 L=4 nf=1 ad=1.1628 as=1.1628 pd=8.73 ps=8.73
XMDK2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4.08 L=4 nf=1 ad=1.1628 as=1.1628 pd=8.73 ps=8.73
XMDC1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMDC2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=4 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMDB1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMDB2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
XMDPC1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.84 L=1 nf=1 ad=0.8094 as=0.8094 pd=6.25 ps=6.25
XMDPC2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.84 L=1 nf=1 ad=0.8094 as=0.8094 pd=6.25 ps=6.25
XMDNC1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2.07 L=1 nf=1 ad=0.5899 as=0.5899 pd=4.71 ps=4.71
XMDNC2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2.07 L=1 nf=1 ad=0.5899 as=0.5899 pd=4.71 ps=4.71
XMDAP1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.275 L=1 nf=1 ad=1.2184 as=1.2184 pd=9.12 ps=9.12
XMDAP2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.275 L=1 nf=1 ad=1.2184 as=1.2184 pd=9.12 ps=9.12
XMDAN1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2.595 L=1 nf=1 ad=0.7396 as=0.7396 pd=5.76 ps=5.76
XMDAN2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2.595 L=1 nf=1 ad=0.7396 as=0.7396 pd=5.76 ps=5.76
XMDOP1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.23 L=0.5 nf=1 ad=0.9205 as=0.9205 pd=7.03 ps=7.03
XMDOP2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.23 L=0.5 nf=1 ad=0.9205 as=0.9205 pd=7.03 ps=7.03
XMDON1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 nf=1 ad=0.3705 as=0.3705 pd=3.17 ps=3.17
XMDON2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 nf=1 ad=0.3705 as=0.3705 pd=3.17 ps=3.17
.ends classab_buffer
