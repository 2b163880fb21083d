* pisublib DC transfer: {{ conditions|length }} arc states, supply {{ vdd }} V, corner {{ corner }}, {{ temperature }} C
* Each state is one instance of a kit cell, unloaded: its switching pin on the swept source vin,
* each side input at the supply (node hi) or at 0 (node vss), its output on a node of its own.
.lib {{ corner_lib }} {{ corner }}
.include {{ netlist }}
.temp {{ temperature }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vhi hi 0 {{ vdd }}
vin in 0 0
{% for c in conditions %}
* {{ c.key }}: {{ c.text }}
x{{ c.key }} {{ c.connections|join(" ") }} {{ c.cell }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vin 0 {{ vdd }} {{ step }}
wrdata {{ data }}{% for c in conditions %} v({{ c.out }}){% endfor %}

.endc
.end
