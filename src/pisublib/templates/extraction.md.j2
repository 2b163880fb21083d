{% macro pct(x) %}{{ "%.2f %%" % (x * 100) }}{% endmacro %}
## Device extractor (sub-threshold parameters, five corners)
`pisublib extract` at {{ corners|join(", ") }}, 25 C: ngspice sweeps of every sg13_lv_nmos and
sg13_lv_pmos size of the specification's six cells and of L at 0.9 and 1.1 times 0.13 um, one ngspice
session a corner. Model: {{ model }}. Vth0: {{ criterion }}. Fit: {{ method }}. Box (magnitudes):
Vgs {{ box.vgs|join("-") }} V, Vds {{ box.vds|join("-") }} V, Vsb {{ box.vsb|join("-") }} V; fit at Vsb {{ box.fit_vsb|join(", ") }} V.
The leave-out check plays each set back at {{ check_biases }} distinct biases ({{ check_rows }} sweep points); the
gate each written set at {{ gate_biases }} other distinct biases ({{ gate_rows }} sweep points: an Id-Vd point on
the Id-Vg grid repeats a bias), bound {{ pct(bound) }}.

| corner | sets written | left out | worst at the gate's points | median of the sets' medians |
|---|---|---|---|---|
{% for c in corner_rows %}
| {{ c.corner }} | {{ c.written }} | {{ c.left_out }} | {{ (pct(c.worst) ~ " (" ~ c.worst_set ~ ")") if c.worst is not none else "-" }} | {{ pct(c.median) if c.median is not none else "-" }} |
{% endfor %}

Parameters of the cells' main sizes (gate playback worst / median):

| corner | device | I0 (A) | m | Vth0 (V) | eta | gamma | gate worst / median |
|---|---|---|---|---|---|---|---|
{% for r in param_rows %}
| {{ r.corner }} | {{ r.label }} | {{ "%.4g" % r.i0 }} | {{ "%.3f" % r.m }} | {{ "%.3f" % r.vth0 }} | {{ "%.4f" % r.eta }} | {{ "%.4f" % r.gamma }} | {{ pct(r.worst) }} / {{ pct(r.median) }} |
{% endfor %}

I0 against W/L (the paper's Eq. (4): I0 proportional to W/L), sizes at L 0.13 um, greatest deviation
of I0/(W/L) from its mean over the written sizes: {% for r in scaling_rows %}{{ r.corner }} {{ r.model }} {% if r.deviation is not none %}{{ pct(r.deviation) }} at {{ r.at }} ({{ r.sizes }} sizes{{ ", %d left out" % r.left_out if r.left_out else "" }}){% else %}none written ({{ r.left_out }} sizes left out){% endif %}{% if not loop.last %}; {% endif %}{% endfor %}.
{% if left_out %}

Left out (each on the unmet list):
{% for row in left_out %}
- {{ row }}
{% endfor %}
{% endif %}
