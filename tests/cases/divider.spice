* Two resistors in series, the netlist of tests/cases/bench_divider.spice, written by hand
.subckt divider top mid bottom
rtop top mid 3k
rbottom mid bottom 1k
.ends divider
