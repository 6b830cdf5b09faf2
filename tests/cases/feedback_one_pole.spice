* One-pole stand-in under another name than the buffer's, hand-written for tests/test_any_spec.py
* Values are repeated there: A = gm*R = 1000 and a pole at 1/(2*pi*R*C) = 1 kHz, non-inverting from inp
.subckt one_pole inp inn out vdd vss
gstage vss out inp inn 1m
rstage out vss 1meg
cstage out vss 159.1549431p
isupply vdd vss dc 10u
.ends one_pole
