* Hand-written case: capacitors over continuation lines, one value in the fF style
* first 6.0 fF, out 1.5 fF, VSUBS 4.5 fF, total 6.0 fF

.subckt split first out VSUBS
C0 first
+ VSUBS 4.5f
C1 first out
* a comment inside the card
+1.5fF
.ends
