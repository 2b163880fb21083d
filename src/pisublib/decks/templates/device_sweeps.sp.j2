* pisublib device sweeps: {{ devices|length }} devices, cornerMOSlv {{ corner }}, {{ temperature }} C
* Terminal voltages are set on the NMOS sources (gn, dn, bn; sources at 0) and mirrored with a gain
* of -1 onto the PMOS terminals (gp, dp, bp), so one dc sweep drives both device types with the
* same magnitudes. Each device's drain current is sensed by a zero-volt source of its own.
.lib {{ corner_lib }} {{ corner }}
.temp {{ temperature }}
vgn gn 0 0
vdn dn 0 0
vbn bn 0 0
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1
ebp bp 0 bn 0 -1
{% for d in devices %}
vs_{{ d.key }} {{ "dn" if d.polarity > 0 else "dp" }} d_{{ d.key }} 0
x_{{ d.key }} d_{{ d.key }} {{ "gn" if d.polarity > 0 else "gp" }} 0 {{ "bn" if d.polarity > 0 else "bp" }} {{ d.model }} {{ d.instance_params() }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* counts, not seconds: every dc analysis stops after $pisublib_step_limit points (pisublib.sim.ngspice.STEP_LIMIT;
* a run that reaches it fails), and Newton iterations a point are at most itl1 and itl2
option{% for k, v in iterations.items() %} {{ k }}={{ v }}{% endfor %}

* Id-Vg over the fit box, at every source-body bias of the sweep
{% for vsb in idvg.vsb %}
alter vbn dc = {{ -vsb }}
{{ step_limit }}
dc vgn {{ idvg.vgs|join(" ") }} vdn {{ idvg.vds|join(" ") }}
wrdata idvg_{{ loop.index0 }}.txt v(gn) v(dn) v(bn) {% for d in devices %}i(vs_{{ d.key }}) {% endfor %}

{% endfor %}
* Id-Vd at a few gate voltages, no body bias
alter vbn dc = 0
{{ step_limit }}
dc vdn {{ idvd.vds|join(" ") }} vgn {{ idvd.vgs|join(" ") }}
wrdata idvd.txt v(gn) v(dn) v(bn) {% for d in devices %}i(vs_{{ d.key }}) {% endfor %}

* Id-Vg at low drain voltage up to strong inversion, for the threshold criterion
alter vdn dc = {{ vth.vds }}
{{ step_limit }}
dc vgn {{ vth.vgs|join(" ") }}
wrdata vth.txt v(gn) v(dn) v(bn) {% for d in devices %}i(vs_{{ d.key }}) {% endfor %}

echo "PISUBLIB-SWEEPS-DONE"
.endc
.end
