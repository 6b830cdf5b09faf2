* Hand-written linear two-pole stand-in for classab_buffer, the elements of loop_two_pole.spice
* Values are repeated in tests/test_classab_benches.py, which computes its loop gain.
.subckt classab_buffer inp inn out vdd vss

* First stage, inverting from inp, dominant pole near 160 Hz
gfirst first vss inp inn 100u
rfirst first vss 10meg
cfirst first vss 100p

* Second stage, inverting, its pole set with the load on out
gsecond out vss first vss 100m
rsecond out vss 1k
csecond out vss 0.5p

* Input loading on inn, which the probe must see
rinput inn vss 10k
cinput inn vss 1p

* Supply current
isupply vdd vss dc 25u
* Nets pg and ng, which the benches' starting guess names
Rpgtie pg vss 1meg
Rngtie ng vss 1meg
.ends classab_buffer
