Input-pair device of sensor_buffer as a source follower into an ideal sink
* Read by tests/test_operating.py. The gate sits at 0.81 V, the bulk on ground and
* the drain at {drain}, so that V_DS is near the 0.25 V of the body-effect sweep.
vgate gate 0 dc 0.81
vdrain drain 0 dc {drain}
isink source 0 dc {sink}
Xpair drain gate source 0 sky130_fd_pr__nfet_01v8_lvt W={width} L={length} nf={fingers}

.control
set num_threads=1
op
let source_v = v(source)
print source_v
.endc
.end
