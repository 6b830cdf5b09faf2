Feedback bench that runs and prints nothing, hand-written for tests/test_any_spec.py
.param supply = {vdd}
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}
Xdut inp inn out vdd vss one_pole
edivider inn 0 out 0 {feedback}
cload out 0 {cload}
.control
set num_threads=1
op
.endc
.end
