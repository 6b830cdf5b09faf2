# Sizer specification cut short in the middle of a value
block = "sensor_buffer"
topology = "miller"

[load]
cload_pf = 5.0            # largest load, the one R_Z is set for
cload_min_pf = 1.0        # lightest load of the stated range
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
corners = ["tt", "ss", "ff", "sf", "fs"]

# Binding and stretch rows of the locked specification
[limits]
dc_gain_db = 60
ugf_mhz = 10
phase_margin_deg = 55
supply_current_ua = 100
offset_sigma_mv = 2
area_um2 = 15000
slew_v_per_us = 5         # stretch row

# Targets of the sizer
[design]
gbw_mhz = 15              # nominal crossover, so the slowest grid point still reaches the ugf limit
phase_margin_deg = 