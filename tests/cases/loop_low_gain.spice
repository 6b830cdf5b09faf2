* Linear stand-in for sensor_buffer whose loop gain stays below 0 dB, hand-written for the loop bench tests
.subckt sensor_buffer inp inn out vdd vss
gfirst first vss inp inn 100u
rfirst first vss 5k
cfirst first vss 1p
gsecond out vss first vss 1m
rsecond out vss 1k
isupply vdd vss dc 25u
.ends sensor_buffer
