* pisublib device checks: {{ devices|length }} devices, corner {{ corner }}, {{ temperature }} C
* the parameter check's own Id-Vg sweeps, {{ sweeps|length }} of them, every device measured by each dc sweep
.lib {{ corner_lib }} {{ corner }}
.temp {{ temperature }}
* NMOS terminals: gate gn, drain dn, bulk bn, source at 0 (bulk at -Vsb).
* The PMOS terminals mirror them with gain -1: source at 0, gate -|Vgs|, drain -|Vds|, bulk +|Vsb|.
vgn gn 0 0
vdn dn 0 0
vbn bn 0 0
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1
ebp bp 0 bn 0 -1
{% for d in devices %}
* {{ d.label }}
vd_{{ d.key }} d_{{ d.key }} {{ d.drain }} 0
x_{{ d.key }} d_{{ d.key }} {{ d.gate }} 0 {{ d.bulk }} {{ d.model }} {{ d.params }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* counts, not seconds: every dc analysis stops after $pisublib_step_limit points (pisublib.sim.ngspice.STEP_LIMIT;
* a run that reaches it fails), and Newton iterations a point are at most itl1 and itl2
option{% for k, v in iterations.items() %} {{ k }}={{ v }}{% endfor %}

{% for s in sweeps %}
* sweep {{ s.name }}: |Vds| {{ s.vds }} V, |Vsb| {{ s.vsb }} V, |Vgs| {{ s.start }} to {{ s.stop }} V by {{ s.step }} V
alter vdn dc = {{ s.vds }}
alter vbn dc = {{ s.vbn }}
{{ step_limit }}
dc vgn {{ s.start }} {{ s.stop }} {{ s.step }}
wrdata {{ s.data }}{% for d in devices %} i(vd_{{ d.key }}){% endfor %}

destroy all
{% endfor %}
.endc
.end
