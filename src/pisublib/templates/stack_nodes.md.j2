{% macro mv(x) %}{{ "%.1f" % (x * 1e3) }}{% endmacro %}
## Stack-node closed forms (reported, not gated)
The specification, paragraph 'How we will know it works': the Vx closed form is reported against the
simulated stack node and not gated. Simulated: ngspice operating points of the kit netlist's cells at
cornerMOSlv {{ mos }}, {{ "%g" % temperature }} C, read at the net between the stack's two series transistors.
Closed forms from the reference paper on sub-threshold delay variability of NMOS and PMOS stacks:
section 2.1, Eq. (11), for the NMOS stack (node from ground); section 2.2, Eq. (16), for the PMOS
stack (node from ground, and its distance below VDD). Relative: closed form minus simulation over
the simulated node voltage. Model: the node of scale's written form, every transistor of the cell
with the extracted set of its size and no current into the node (the direct-current state of the
node equations it solves in time).

| VDD (V) | condition | simulated (mV) | closed form (mV) | closed - simulated (mV) | relative | model (mV) | model - simulated (mV) | below VDD, simulated / closed form (mV) |
|---|---|---|---|---|---|---|---|---|
{% for r in rows %}
| {{ "%.2f" % r.supply }} | {{ r.text }} | {{ mv(r.simulated) }} | {{ mv(r.closed_form) if r.closed_form is not none else "none applies" }} | {{ "%+.1f" % r.difference_mv if r.closed_form is not none else "-" }} | {{ "%+.1f %%" % (r.relative * 100) if r.closed_form is not none else "-" }} | {{ mv(r.model) if r.model is not none else "-" }} | {{ "%+.1f" % ((r.model - r.simulated) * 1e3) if r.model is not none else "-" }} | {{ (mv(r.simulated_below_vdd) ~ " / " ~ (mv(r.closed_below_vdd) if r.closed_form is not none else "-")) if r.pmos_stack else "-" }} |
{% endfor %}
