* ondel characterise: {{ corner.name }}
* Written by ondel.characterise for one corner; do not edit.
.lib {{ library }} {{ corner.section }}
{%- if corner.transistors %}

* Gate and drain of every nfet; the pfets see the same magnitudes, negated
* Each type and length also has multi-finger devices of the same finger width, for the finger ratio
vgs gn 0 0
egp gp 0 gn 0 -1
vds dn 0 {{ sweep.vds[0] }}
edp dp 0 dn 0 -1
vbs bn 0 0
ebp bp 0 bn 0 -1
{%- for instance in transistors %}
{{ instance.name }} {{ instance.drain }} {{ instance.gate }} 0 {{ instance.bulk }} {{ instance.model }} w={{ instance.width | um }} l={{ instance.length | um }} nf={{ instance.nf }} ad={{ instance.ad | um }} as={{ instance["as"] | um }} pd={{ instance.pd | um }} ps={{ instance.ps | um }}
{%- endfor %}
{%- endif %}
{%- if corner.passives %}

* Resistors at two lengths for each kit width, and MiM capacitors at two sizes
{%- for resistor in resistors %}
v{{ resistor.name }} {{ resistor.name }} 0 {{ sweep.resistor_volts }}
x{{ resistor.name }} {{ resistor.name }} 0 0 {{ resistor.model }} l={{ resistor.length | um }}
{%- endfor %}
{%- for capacitor in capacitors %}
v{{ capacitor.name }} {{ capacitor.name }} 0 0 ac 1
x{{ capacitor.name }} {{ capacitor.name }} 0 sky130_fd_pr__cap_mim_m3_1 w={{ capacitor.side | um }} l={{ capacitor.side | um }}
{%- endfor %}
{%- endif %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {{ saved | join(" ") }}
{%- for temp in sweep.temperatures %}
option temp={{ temp }}
{%- if corner.transistors %}
{%- for vds, vsb in sweep.rows %}
alter vds dc={{ vds }}
alter vbs dc={{ -vsb }}
dc vgs {{ sweep.vgs_start }} {{ sweep.vgs_stop }} {{ sweep.vgs_step }}
wrdata {{ mos_file(temp, vds, vsb) }} {{ transistor_vectors | join(" ") }}
{%- if not vsb %}
wrdata {{ finger_file(temp, vds) }} {{ finger_vectors | join(" ") }}
{%- endif %}
{%- endfor %}
{%- endif %}
{%- if corner.passives %}
op
wrdata {{ resistor_file(temp) }} {{ resistor_vectors | join(" ") }}
ac lin 1 {{ sweep.mim_hertz }} {{ sweep.mim_hertz }}
wrdata {{ mim_file(temp) }} {{ mim_vectors | join(" ") }}
{%- endif %}
{%- endfor %}
.endc
.end
