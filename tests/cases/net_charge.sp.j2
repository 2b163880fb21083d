* pisublib test deck (tests/test_extracted_netlists.py): the charge that each probed net of {{ cell }}
* draws when it is stepped from 0 to 1 V while every other net is held at 0 V by its own source.
* The elements are the extracted subcircuit's capacitor lines, copied as the netlist file writes them
* (its transistors left out), placed at the top level so that every net, internal ones included, has
* a source. The charge is the integral of the stepped source's current; it equals the total
* capacitance on that net (F, per volt). The step is half a cosine period (1 ns): its current starts
* and ends at zero with no corner, so the integral carries no error from the backward-Euler steps
* ngspice takes after a breakpoint (a linear ramp's current jumps at both ends, and the integral over
* such a first step misses about half of that step's charge).
.param {% for net in nets %}s{{ loop.index }}=0 {% endfor %}

{% for net in nets %}
vnet{{ loop.index }} {{ net }} 0 sin({0.5*s{{ loop.index }}} {0.5*s{{ loop.index }}} 0.5G 0 0 -90)
{% endfor %}
{% for line in capacitors %}
{{ line }}
{% endfor %}
.control
* every transient analysis stops after $pisublib_step_limit time points (pisublib.sim.ngspice.STEP_LIMIT)
set num_threads=1
set numdgt=12
{% for index, net in probes %}
alterparam s{{ index }}=1
reset
stop after $pisublib_step_limit
tran 10p 1n
let q = -integ(i(vnet{{ index }}))
let charge{{ index }} = q[length(q) - 1]
* the charge into net {{ net }} (C)
print charge{{ index }}
destroy all
alterparam s{{ index }}=0
{% endfor %}
.endc
.end
