* Hand-written case: capacitors in two subcircuits, whose nets can't be told apart

.subckt inner first VSUBS
C0 first VSUBS 1f
.ends

.subckt outer first VSUBS
X0 first VSUBS inner
C0 first VSUBS 2f
.ends
