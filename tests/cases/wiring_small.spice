* Hand-written case: a small extraction as Magic writes it, with a MiM and known sums
* first 13.0 fF, out 202.5 fF, inp 1.25 fF, a_10_20# 0.5 fF, VSUBS 212.25 fF, total 214.75 fF

.subckt small inp out first VSUBS
X0 first inp a_10_20# VSUBS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 out first VSUBS VSUBS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X2 first out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 first VSUBS 10.5f
C1 out VSUBS 0.2p
C2 first out 2.5f
C3 inp VSUBS 1.25e-15
C4 a_10_20# VSUBS 500a
.ends
