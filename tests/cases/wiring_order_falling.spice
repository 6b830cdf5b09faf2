* Hand-written case: the larger net first
C0 tail VSUBS 3f
C1 mirror VSUBS 1f
