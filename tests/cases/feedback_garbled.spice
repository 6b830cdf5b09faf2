Feedback bench whose crossover line is garbled, hand-written for tests/test_any_spec.py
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
echo dc_gain_db = 53.98
echo ugf_mhz = 0.49.9
echo phase_margin_deg = 90.11
echo supply_current_ua = 10
.endc
.end
