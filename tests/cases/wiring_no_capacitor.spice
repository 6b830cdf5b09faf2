* Hand-written case: devices and a MiM but no wiring capacitor

.subckt bare first out VSUBS
X0 out first VSUBS VSUBS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 first out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
