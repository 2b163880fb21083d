* pisublib DC truth table: {{ cell }}, {{ vectors|length }} input vectors, supply {{ vdd }} V
.lib {{ corner_lib }} {{ corner }}
.include {{ netlist }}
.temp {{ temperature }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
{% for pin in inputs %}
vin_{{ pin }} in_{{ pin }} 0 0
{% endfor %}
xdut {{ connections|join(" ") }} {{ cell }}
.control
set num_threads=1
{% for vec in vectors %}
{% for pin, level in vec.levels %}
alter vin_{{ pin }} dc = {{ level }}
{% endfor %}
op
let vout = v({{ output_node }})
echo "TRUTH {{ vec.index }} $&vout"
destroy all
{% endfor %}
.endc
.end
