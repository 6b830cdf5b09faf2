* {{ block.name }}
* Written by {{ origin }}; do not edit.
.subckt {{ block.name }} {{ block.ports | join(" ") }}
{%- for device in block.devices %}
{%- set nets = device.terminals.values() | map(attribute="name") | join(" ") %}
{%- if device.kit.family == "mos" %}
X{{ device.name }} {{ nets }} {{ device.model }} W={{ device.w | um }} L={{ device.l | um }} nf={{ device.nf }}
{%- for key, value in device.junctions.items() %} {{ key }}={{ value | um }}{% endfor %}
{%- elif device.kit.family == "mim" %}
X{{ device.name }} {{ nets }} {{ device.model }} W={{ device.w | um }} L={{ device.l | um }}
{%- else %}
X{{ device.name }} {{ nets }} {{ device.model }} L={{ device.l | um }}
{%- endif %}
{%- endfor %}
.ends {{ block.name }}
