* pisublib direct check: {{ cell }} pin {{ pin }} input {{ in_edge }}, {{ points|length }} off-grid points
* measured with ngspice .meas (the characterisation measures its waveforms in Python)
* supply {{ vdd }} V, corner {{ corner }}, {{ temperature }} C
.lib {{ corner_lib }} {{ corner }}
.include {{ netlist }}
.temp {{ temperature }}
.param vdd={{ vdd }} td={{ points[0].td }} tfull={{ points[0].tfull }} cl={{ points[0].load }}
vdd vdd 0 {vdd}
vss vss 0 0
{% for name, level in side %}
vside_{{ name }} side_{{ name }} 0 {{ level }}
{% endfor %}
{% if in_edge == "rise" %}
vin in 0 pwl(0 0 {td} 0 {td+tfull} {vdd})
{% else %}
vin in 0 pwl(0 {vdd} {td} {vdd} {td+tfull} 0)
{% endif %}
xdut {{ connections|join(" ") }} {{ cell }}
cload out 0 {cl}
.control
* every transient analysis stops after $pisublib_step_limit time points (pisublib.sim.ngspice.STEP_LIMIT); a run that reaches it fails
set num_threads=1
{% for p in points %}
alterparam td={{ p.td }}
alterparam tfull={{ p.tfull }}
alterparam cl={{ p.load }}
reset
stop after $pisublib_step_limit
tran {{ p.tstep }} {{ p.tstop }} 0 {{ p.tmax }}
meas tran tin when v(in)={{ in_level }} cross=1
{% for name, level in out_levels %}
meas tran {{ name }} when v(out)={{ level }} cross=last
{% endfor %}
let vstart = v(out)[0]
let vend = v(out)[length(v(out)) - 1]
echo "CHECK {{ loop.index0 }} $&tin{% for name, level in out_levels %} $&{{ name }}{% endfor %} $&vstart $&vend"
destroy all
{% endfor %}
.endc
.end
