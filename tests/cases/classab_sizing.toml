# A sizing of classab_buffer for tests/test_classab_topology.py, a test case and not the design.
# Each matched group keeps one length and one finger width (beta 5 um, core 5 um, pout 5 um).
block = "classab_buffer"
topology = "classab"

# Beta-multiplier bias
[devices.MB1]
kind = "nfet_01v8"
w = 5.0
l = 2.0
nf = 1
group = "beta"

[devices.MB2]
kind = "nfet_01v8"
w = 40.0
l = 2.0
nf = 8
group = "beta"

[devices.RB]
kind = "res_xhigh_po"
w = 1.41
l = 25.0

[devices.MB3]
kind = "pfet_01v8"
w = 5.0
l = 4.0
nf = 1
group = "core"

[devices.MB4]
kind = "pfet_01v8"
w = 5.0
l = 4.0
nf = 1
group = "core"

# Start-up
[devices.MS1]
kind = "pfet_01v8"
w = 0.42
l = 12.0
nf = 1

[devices.MS2]
kind = "pfet_01v8"
w = 0.42
l = 12.0
nf = 1

[devices.MS3]
kind = "pfet_01v8"
w = 0.42
l = 12.0
nf = 1

[devices.MS4]
kind = "nfet_01v8"
w = 10.0
l = 1.0
nf = 1

[devices.MS5]
kind = "nfet_01v8"
w = 1.0
l = 1.0
nf = 1

# V_GS/R reference
[devices.MV1]
kind = "nfet_01v8"
w = 20.0
l = 2.0
nf = 4
group = "vgs"

[devices.MV2]
kind = "nfet_01v8"
w = 5.0
l = 2.0
nf = 1

[devices.RV]
kind = "res_xhigh_po"
w = 1.41
l = 100.0

[devices.MV3]
kind = "pfet_01v8_lvt"
w = 5.0
l = 4.0
nf = 1
group = "vref"

[devices.MV4]
kind = "pfet_01v8_lvt"
w = 5.0
l = 4.0
nf = 1
group = "vref"

[devices.MVS]
kind = "pfet_01v8"
w = 0.42
l = 20.0
nf = 1

# Class-AB references
[devices.MQS1]
kind = "nfet_01v8"
w = 5.0
l = 2.0
nf = 1
group = "beta"

[devices.MQS2]
kind = "nfet_01v8"
w = 5.0
l = 2.0
nf = 1
group = "vgs"

[devices.MQP1]
kind = "pfet_01v8_lvt"
w = 5.0
l = 0.5
nf = 1
group = "pout"

[devices.MQP2]
kind = "pfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 1
group = "abp"

[devices.MQT1]
kind = "pfet_01v8"
w = 5.0
l = 4.0
nf = 1
group = "core"

[devices.MQT2]
kind = "pfet_01v8_lvt"
w = 5.0
l = 4.0
nf = 1
group = "vref"

[devices.MQN1]
kind = "nfet_01v8_lvt"
w = 5.0
l = 0.5
nf = 1
group = "nout"

[devices.MQN2]
kind = "nfet_01v8_lvt"
w = 2.0
l = 1.0
nf = 1
group = "abn"

# Cascode biases and the switch reference
[devices.MCP]
kind = "pfet_01v8_lvt"
w = 1.0
l = 4.0
nf = 1

[devices.MCS]
kind = "nfet_01v8"
w = 5.0
l = 2.0
nf = 1
group = "beta"

[devices.MCN]
kind = "nfet_01v8"
w = 0.42
l = 4.0
nf = 1

[devices.MCT]
kind = "pfet_01v8"
w = 5.0
l = 4.0
nf = 1
group = "core"

[devices.RS1]
kind = "res_xhigh_po"
w = 0.35
l = 60.0

[devices.RS2]
kind = "res_xhigh_po"
w = 0.35
l = 50.0

# Input stage
[devices.MTP]
kind = "pfet_01v8"
w = 25.0
l = 4.0
nf = 5
group = "core"

[devices.MP1]
kind = "pfet_01v8_lvt"
w = 20.0
l = 1.0
nf = 4
group = "pinput"

[devices.MP2]
kind = "pfet_01v8_lvt"
w = 20.0
l = 1.0
nf = 4
group = "pinput"

[devices.MSW]
kind = "pfet_01v8_lvt"
w = 20.0
l = 1.0
nf = 4
group = "pinput"

[devices.MW1]
kind = "nfet_01v8_lvt"
w = 4.0
l = 2.0
nf = 1
group = "switch"

[devices.MW2]
kind = "nfet_01v8_lvt"
w = 4.0
l = 2.0
nf = 1
group = "switch"

[devices.MN1]
kind = "nfet_01v8_lvt"
w = 8.0
l = 1.0
nf = 2
group = "ninput"

[devices.MN2]
kind = "nfet_01v8_lvt"
w = 8.0
l = 1.0
nf = 2
group = "ninput"

# Folded-cascode summing
[devices.MP3]
kind = "pfet_01v8"
w = 35.0
l = 4.0
nf = 7
group = "core"

[devices.MP4]
kind = "pfet_01v8"
w = 35.0
l = 4.0
nf = 7
group = "core"

[devices.MP5]
kind = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 2
group = "pcascode"

[devices.MP6]
kind = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 2
group = "pcascode"

[devices.MN5]
kind = "nfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 1
group = "ncascode"

[devices.MN6]
kind = "nfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 1
group = "ncascode"

[devices.MN3]
kind = "nfet_01v8"
w = 18.0
l = 4.0
nf = 2
group = "sink"

[devices.MN4]
kind = "nfet_01v8"
w = 18.0
l = 4.0
nf = 2
group = "sink"

# Floating current source and class-AB control
[devices.MFP]
kind = "pfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 1
group = "abp"

[devices.MFN]
kind = "nfet_01v8_lvt"
w = 2.0
l = 1.0
nf = 1
group = "abn"

[devices.MABP]
kind = "pfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 1
group = "abp"

[devices.MABN]
kind = "nfet_01v8_lvt"
w = 2.0
l = 1.0
nf = 1
group = "abn"

# Output and compensation
[devices.MOP]
kind = "pfet_01v8_lvt"
w = 40.0
l = 0.5
nf = 8
group = "pout"

[devices.MON]
kind = "nfet_01v8_lvt"
w = 15.0
l = 0.5
nf = 3
group = "nout"

[devices.CC1]
kind = "cap_mim_m3_1"
w = 18.0
l = 18.0

[devices.RZ1]
kind = "res_xhigh_po"
w = 1.41
l = 5.0

[devices.CC2]
kind = "cap_mim_m3_1"
w = 18.0
l = 18.0

[devices.RZ2]
kind = "res_xhigh_po"
w = 1.41
l = 5.0

# end of sizing.toml
