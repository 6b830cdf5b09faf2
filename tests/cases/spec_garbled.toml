* sensor_buffer netlist saved under the name of its specification
.subckt sensor_buffer inp inn out vdd vss
XM1 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
.ends
