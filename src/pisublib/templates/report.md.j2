# pisublib spine report: sg13g2_inv_1 and sg13g2_nand2_1, cornerMOSlv mos_tt, 25 C

Made by `{{ command }}` on {{ date }} at commit {{ commit }}; every figure below comes from that run's
ngspice, OpenSTA, Yosys, Magic and netgen runs. Plain (not extracted) kit netlists.

## Gates
| gate | subject | verdict | summary |
|---|---|---|---|
{% for r in results %}
| {{ r.gate }} | {{ r.subject }} | {{ "PASS" if r.passed else "FAIL" }} | {{ r.summary | replace("|", "/") | truncate(300) }} |
{% endfor %}

## Input-transition index below threshold
{% for lib in libraries %}
{% if lib.slew_factor %}
- {{ lib.library }}: {{ lib.slew_factor.text }}.
{% else %}
- {{ lib.library }}: the shipped TIMING_DELAY_7x7ds1 grid, unscaled.
{% endif %}
{% endfor %}

## Kit median (1.20 V against the shipped typical corner, all 49 points of every table)
{% for kind, value in medians.items() %}
- {{ kind }}: median error {{ "%.1f" % (value * 100) }} % (limit 25 %)
{% endfor %}

## Unseen points
{% for r in unseen %}
- {{ r.subject }}: {{ r.figures.points }} gated comparisons, worst error {{ "%.2f" % (r.figures.worst_relative * 100) }} % ({{ "%.2f" % r.figures.worst_of_allowed }} of the bound, at {{ r.figures.worst_at }}); first load interval: {{ r.figures.first_interval_misses }} of {{ r.figures.first_interval_rows }} comparisons miss, worst {{ "%.1f" % (r.figures.first_interval_worst_relative * 100) }} % (listed on the unmet list, not gated). At {{ r.figures.on_grid_rows }} grid nodes the same decks agree with the table within {{ "%.3f" % (r.figures.on_grid_worst_relative * 100) }} % ({{ "%.3g" % (r.figures.on_grid_worst_abs * 1e12) }} ps at most), so the off-grid errors are the grid's bilinear interpolation.
{% endfor %}

## Pin capacitance (written, from the transient sweeps' input charge)
{% for lib in libraries %}
{% for pin in lib.pins %}
- {{ lib.library }} {{ pin.cell }}/{{ pin.pin }}: rise {{ "%.4g" % (pin.rise * 1e15) }} fF, fall {{ "%.4g" % (pin.fall * 1e15) }} fF
{% endfor %}
{% endfor %}

{% for section in extra_sections %}
## {{ section.title }}
{{ section.text }}

{% endfor %}
## Measured misses of this run (each stands on the unmet list)
{% for row in misses %}
{{ row }}
{% else %}
(none)
{% endfor %}
