# A second Miller block for tests/test_any_spec.py, written by hand: another name, load and crossover
block = "probe_buffer"
topology = "miller"

[load]
cload_pf = 2.0
cload_min_pf = 0.5
feedback = 1.0            # f of a unity-gain buffer

[supply]
vdd_min = 1.62
vdd_nominal = 1.8
vdd_max = 1.98

[temperature]
min_c = -40
nominal_c = 27
max_c = 125

[process]
corners = ["tt", "ss", "ff"]
# Three sign-off corners, to keep the test short
signoff = { tt = ["tt", "typical"], ss_hh = ["ss", "high"], ff_ll = ["ff", "low"] }

[limits]
dc_gain_db = 60
ugf_mhz = 5
phase_margin_deg = 55
supply_current_ua = 100
offset_sigma_mv = 2
area_um2 = 15000
slew_v_per_us = 5

[design]
gbw_mhz = 7.5
phase_margin_deg = 71.6
dc_gain_margin_db = 6
stage1 = "nfet_01v8_lvt"
stage2 = "pfet_01v8"
mirror_length_um = 1
min_width_um = 0.42
min_input_area_um2 = 64
min_mirror_area_um2 = 25
tail_vds_min_v = 0.2
phase_margin_worst_deg = 58
wiring_ff = 20
supply_reserve_pct = 5
crossover_reserve_pct = 2.5
step_v = 0.5
finger_max_um = 5
resistor_width_um = 1.41

[bias]
nfet = "nfet_01v8"
pfet = "pfet_01v8"
ratio = 24
beta_k = 8
beta_fingers = 8
beta_finger_um = 5
beta_length_um = 2
sink_diode_fingers = 1
sink_finger_um = 5
sink_length_um = 4
core_fingers = 2
core_finger_um = 5
core_length_um = 4

[stretch]
buy = ["slew", "light_load_margin"]
cload_light_pf = 0.2
