* Hand-written case: a capacitor whose value is not a number

.subckt garbled first VSUBS
C0 first VSUBS 1.2f
C1 first VSUBS 1.2xf
.ends
