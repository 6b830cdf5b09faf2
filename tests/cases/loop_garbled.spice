* A sensor_buffer stand-in cut short inside its subcircuit, hand-written for the loop bench tests
.subckt sensor_buffer inp inn out vdd vss
gfirst first vss inp inn 100u
rfirst first vss 10meg
cfirst first vss
gsecond out vss first
