* Hand-written case: one coupling capacitor and nothing to ground
C0 comp first 3f
