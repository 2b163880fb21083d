* pisublib extract-netlists: {{ purpose }}.
* Standard cells of {{ kit }} extracted from the kit's GDS by Magic {{ magic_version }} with their parasitic
* capacitances (to substrate and between nets; extraction style {{ style }}, the nominal capacitances of
* the kit's tech file). Resistance: {{ resistance }}.
* Magic settings: {{ settings }}
* GDS: {{ gds }}
* Each subcircuit has the name and port order of the kit's netlist {{ kit_netlist }}.
{% for cell in cells %}

* {{ cell.name }}: {{ cell.transistors|length }} transistors, {{ cell.capacitors|length }} capacitors, {{ cell.resistors|length }} resistors
.subckt {{ cell.name }} {{ cell.ports|join(" ") }}
{% for t in cell.transistors %}
{{ t.name }} {{ t.drain }} {{ t.gate }} {{ t.source }} {{ t.bulk }} {{ t.model }}{% for key, value in t.params.items() %} {{ key }}={{ value }}{% endfor %}

{% endfor %}
{% for p in cell.capacitors + cell.resistors %}
{{ p.name }} {{ p.a }} {{ p.b }} {{ "%.9g"|format(p.value) }}
{% endfor %}
.ends
{% endfor %}
