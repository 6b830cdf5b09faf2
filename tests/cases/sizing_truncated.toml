# tests/cases/sizing_small.toml cut short inside the table of M7, as an interrupted write leaves it.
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
w = 