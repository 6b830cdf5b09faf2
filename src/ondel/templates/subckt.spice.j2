* {{ block.name }}
* Written by ondel.netlist from the block's typed description; do not edit.
.subckt {{ block.name }} {{ block.ports | join(" ") }}
{%- for device in block.devices %}
{%- set nets = device.terminals.values() | map(attribute="name") | join(" ") %}
{%- if device.kit.family == "mos" %}
X{{ device.name }} {{ nets }} {{ device.model }} W={{ device.w | um }} L={{ device.l | um }} nf={{ device.nf }}
{%- elif device.kit.family == "mim" %}
X{{ device.name }} {{ nets }} {{ device.model }} W={{ device.w | um }} L={{ device.l | um }}
{%- else %}
X{{ device.name }} {{ nets }} {{ device.model }} L={{ device.l | um }}
{%- endif %}
{%- endfor %}
.ends {{ block.name }}
