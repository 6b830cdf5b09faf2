* Hand-written case: the smaller net first
C0 mirror VSUBS 1f
C1 tail VSUBS 3f
