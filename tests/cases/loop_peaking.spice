* Linear stand-in for sensor_buffer whose loop gain crosses 0 dB three times, hand-written for the loop bench tests
* A resonance near 30 MHz lifts the gain back over 0 dB after the first crossing near 12 MHz.
* Values are repeated in tests/test_loop_bench.py, which computes its loop gain.
.subckt sensor_buffer inp inn out vdd vss

* First stage, dominant pole
gfirst first vss inp inn 100u
rfirst first vss 1meg
cfirst first vss 160p

* Resonator, a gyrator between two capacitors
gdrive vss ring first vss 188.5u
cring ring vss 1p
rring ring vss 26.5k
gback ring vss held vss 188.5u
gforth vss held ring vss 188.5u
cheld held vss 1p

* Second stage
gsecond out vss held vss 1
rsecond out vss 100
csecond out vss 0.5p

* Supply current
isupply vdd vss dc 25u
.ends sensor_buffer
