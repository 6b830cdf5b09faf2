# A small sizing of sensor_buffer for tests/test_topology.py, every device near the kit minimum.
# Each matched group keeps one length and one finger width, and RB has RZ's width.
block = "sensor_buffer"
topology = "miller"

# Read by the sizer only, so the topology passes over it
[currents]
tail = 2e-6

[devices.M1]
kind = "nfet_01v8"
w = 4.0
l = 0.5
nf = 2
group = "input"

[devices.M2]
kind = "nfet_01v8"
w = 4.0
l = 0.5
nf = 2

[devices.M3]
kind = "pfet_01v8"
w = 3.0
l = 0.5
nf = 2
group = "mirror"

[devices.M4]
kind = "pfet_01v8"
w = 3.0
l = 0.5
nf = 2
group = "mirror"

[devices.M5]
kind = "nfet_01v8"
w = 2.0
l = 1.0
nf = 2
group = "sink"

[devices.M6]
kind = "pfet_01v8"
w = 6
l = 0.5
nf = 3

[devices.M7]
kind = "nfet_01v8"
w = 3.0
l = 1.0
nf = 3
group = "sink"

[devices.CC]
kind = "cap_mim_m3_1"
w = 5.0
l = 5.0
count = 2

[devices.RZ]
kind = "res_xhigh_po"
w = 0.69
l = 3.0

[devices.MB1]
kind = "nfet_01v8"
w = 1.0
l = 1.0
nf = 1
group = "beta"

[devices.MB2]
kind = "nfet_01v8"
w = 4.0
l = 1.0
nf = 4
group = "beta"

[devices.RB]
kind = "res_xhigh_po"
w = 0.69
l = 10.0
count = 1

[devices.MB3]
kind = "pfet_01v8"
w = 2.0
l = 1.0
nf = 2
group = "core"

[devices.MB4]
kind = "pfet_01v8"
w = 2.0
l = 1.0
nf = 2
group = "core"

[devices.MB5]
kind = "pfet_01v8"
w = 2.0
l = 1.0
nf = 2
group = "core"

[devices.MB6]
kind = "nfet_01v8"
w = 1.0
l = 1.0
nf = 1
group = "sink"

[devices.MS1]
kind = "pfet_01v8"
w = 0.42
l = 4.0
nf = 1

[devices.MS2]
kind = "pfet_01v8"
w = 0.42
l = 4.0
nf = 1

[devices.MS3]
kind = "pfet_01v8"
w = 0.42
l = 4.0
nf = 1

[devices.MS4]
kind = "nfet_01v8"
w = 1.0
l = 0.5
nf = 1

[devices.MS5]
kind = "nfet_01v8"
w = 0.5
l = 0.5
nf = 1

# end of sizing.toml
