{% from "variability_cell.sp.j2" import cell_subckt %}
* pisublib variability: sample {{ sample }}, {{ cell }}, supply {{ vdd }} V, {{ points|length }} points
* corner {{ corner }}, {{ temperature }} C; the cell written out below with the sample's draws
* (decks/templates/variability_cell.sp.j2 says how delta-Vth, W, L and ad/as/pd/ps are carried)
.lib {{ corner_lib }} {{ corner }}
.temp {{ temperature }}
{{ cell_subckt(subckt_name, ports, devices) }}
.param vdd={{ vdd }} td={{ points[0].td }} tfull={{ points[0].tfull }} cl={{ points[0].load }}
.param {% for pin in inputs %}v0_{{ pin|lower }}={{ points[0].levels[pin][0] }} v1_{{ pin|lower }}={{ points[0].levels[pin][1] }} {% endfor %}

vdd vdd 0 {vdd}
vss vss 0 0
{% for pin in inputs %}
vin_{{ pin|lower }} in_{{ pin|lower }} 0 pwl(0 {v0_{{ pin|lower }}} {td} {v0_{{ pin|lower }}} {td+tfull} {v1_{{ pin|lower }}})
{% endfor %}
xdut {{ connections|join(" ") }} {{ subckt_name }}
cload out 0 {cl}
.control
* every transient analysis stops after $pisublib_step_limit time points (pisublib.sim.ngspice.STEP_LIMIT); a run that reaches it fails
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{% for p in points %}
* point {{ loop.index0 }}: {{ p.label }}
alterparam td={{ p.td }}
alterparam tfull={{ p.tfull }}
alterparam cl={{ p.load }}
{% for pin in inputs %}
alterparam v0_{{ pin|lower }}={{ p.levels[pin][0] }}
alterparam v1_{{ pin|lower }}={{ p.levels[pin][1] }}
{% endfor %}
reset
stop after $pisublib_step_limit
tran {{ p.tstep }} {{ p.tstop }} 0 {{ p.tmax }}
wrdata {{ p.data }} v(in_{{ p.pin|lower }}) v(out) i(vin_{{ p.pin|lower }})
destroy all
{% endfor %}
.endc
.end
