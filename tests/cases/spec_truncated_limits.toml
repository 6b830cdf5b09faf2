# Sizer specification cut short after the first row of its limits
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
# Sign-off corners of the locked specification: transistor corner and resistor and capacitor corner
signoff = { tt = ["tt", "typical"], ss_hh = ["ss", "high"], ff_ll = ["ff", "low"], ss_ll = ["ss", "low"], ff_hh = ["ff", "high"], sf = ["sf", "typical"], fs = ["fs", "typical"] }

# Binding and stretch rows of the locked specification
[limits]
dc_gain_db = 60
