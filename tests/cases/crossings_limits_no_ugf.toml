# The binding loop and start-up rows of the sensor buffer with ugf left out, for the crossing study's tests
[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 60
unit = "dB"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98], cload = ["5p"]}

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 55
unit = "deg"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98], cload = ["5p"]}

[[spec]]
name = "phase_margin_min_load"
figure = "loop.phase_margin_deg"
min = 55
unit = "deg"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98], cload = ["1p"]}

[[spec]]
name = "supply_current"
figure = "loop.supply_current_ua"
max = 100
unit = "uA"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98], cload = ["5p"]}

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 20
unit = "us"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98]}
