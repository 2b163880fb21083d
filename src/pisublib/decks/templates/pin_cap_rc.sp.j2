* pisublib entry-type check: input pin capacitance by RC charging, {{ probes|length }} pins and a reference capacitor
* every pin is driven from one ideal step through its own series resistor {{ resistance }} ohm;
* the pin node's 10 %, 50 % and 90 % crossings are measured with ngspice .meas (no charge is integrated)
* supply {{ vdd }} V, corner {{ corner }}, {{ temperature }} C
.lib {{ corner_lib }} {{ corner }}
.include {{ netlist }}
.temp {{ temperature }}
.param vdd={{ vdd }} v0=0 v1={{ vdd }} td={{ td }} tedge={{ edge_time }}
vdd vdd 0 {vdd}
vss vss 0 0
vstep step 0 pwl(0 {v0} {td} {v0} {td+tedge} {v1})
rref step ref {{ resistance }}
cref ref 0 {{ reference_cap }}
{% for p in probes %}
r{{ p.index }} step in{{ p.index }} {{ resistance }}
x{{ p.index }} {{ p.connections|join(" ") }} {{ p.cell }}
cl{{ p.index }} out{{ p.index }} 0 {{ load }}
{% endfor %}
.control
* every transient analysis stops after $pisublib_step_limit time points (pisublib.sim.ngspice.STEP_LIMIT); a run that reaches it fails
set num_threads=1
{% for e in edges %}
alterparam v0={{ e.v0 }}
alterparam v1={{ e.v1 }}
reset
stop after $pisublib_step_limit
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% for n in nodes %}
meas tran t10 when v({{ n.node }})={{ e.l10 }} cross=1
meas tran t50 when v({{ n.node }})={{ e.l50 }} cross=1
meas tran t90 when v({{ n.node }})={{ e.l90 }} cross=1
let vin_end = v({{ n.node }})[length(v({{ n.node }})) - 1]
let vout_start = v({{ n.out }})[0]
let vout_end = v({{ n.out }})[length(v({{ n.out }})) - 1]
echo "PINCAP {{ e.name }} {{ n.node }} $&t10 $&t50 $&t90 $&vin_end $&vout_start $&vout_end"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
