* pisublib entry-type check: input pin capacitance by RC charging, {{ probes|length }} pins and a reference capacitor
* every pin is driven from one ideal step through its own series resistor {{ resistance }} ohm;
* ngspice .meas gives the time the pin node crosses the library's input threshold and the charge
* through its resistor ((v(step) - v(pin)) / R, integrated from 0 s) up to that time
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
meas tran tth when v({{ n.node }})={{ e.level }} {{ e.name }}=1
let ipin = (v(step) - v({{ n.node }})) / {{ resistance }}
meas tran qth integ ipin from=0 to=$&tth
let vin_end = v({{ n.node }})[length(v({{ n.node }})) - 1]
let vout_start = v({{ n.out }})[0]
let vout_end = v({{ n.out }})[length(v({{ n.out }})) - 1]
echo "PINCAP {{ e.name }} {{ n.node }} $&tth $&qth $&vin_end $&vout_start $&vout_end"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
