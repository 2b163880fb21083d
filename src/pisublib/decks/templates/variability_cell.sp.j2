{#
  One cell written out as its own subcircuit for the variability study: every transistor of the kit
  netlist with its gate behind a series voltage source of the sample's delta-Vth, and the sample's W
  and L as instance parameters.

  Sign: a positive delta-Vth weakens the device, NMOS and PMOS alike. NMOS: the source's + terminal
  is the cell's gate node and its - terminal the device's gate, so the device sees the gate voltage
  minus delta-Vth. PMOS: + is the device's gate and - the cell's gate node, so the device sees the
  gate voltage plus delta-Vth, |Vgs| smaller by delta-Vth.

  ad, as, pd and ps are the kit netlist's values, unchanged: only the channel's W and L are drawn,
  the drain and source diffusions keep their nominal areas and perimeters (the model side keeps the
  node capacitances at nominal too). The kit's model takes given ad/as as they are (no adjustment
  for ng), so the diffusion capacitances stay the nominal cell's.
#}
{% macro cell_subckt(name, ports, devices) %}
.subckt {{ name }} {{ ports|join(" ") }}
{% for d in devices %}
* {{ d.name }}: {{ d.model }}, delta-Vth {{ d.dvth }} V, W {{ d.w }} (nominal {{ d.w_nominal }}), L {{ d.l }} (nominal {{ d.l_nominal }})
{% if d.model == "sg13_lv_pmos" %}
vdvth_{{ d.name }} g_{{ d.name }} {{ d.gate }} dc {{ d.dvth }}
{% else %}
vdvth_{{ d.name }} {{ d.gate }} g_{{ d.name }} dc {{ d.dvth }}
{% endif %}
{{ d.name }} {{ d.drain }} g_{{ d.name }} {{ d.source }} {{ d.bulk }} {{ d.model }} w={{ d.w }} l={{ d.l }} ng={{ d.ng }} {{ d.geometry }} m=1
{% endfor %}
.ends {{ name }}
{% endmacro %}
