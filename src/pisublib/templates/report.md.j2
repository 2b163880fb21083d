{% macro ns(x) %}{{ "%.6g" % (x * 1e9) }}{% endmacro %}
{% macro ff(x) %}{{ "%.6g" % (x * 1e15) }}{% endmacro %}
{% macro pct(x) %}{{ "%.2f" % (x * 100) }} %{% endmacro %}
# pisublib spine report: {{ cells }}

Made by `{{ command }}` on {{ date }} at commit {{ commit }}; every figure below comes from that run's
ngspice, OpenSTA, Yosys, Magic and netgen runs. The libraries: {% for lib in libraries %}{{ lib.library }} ({{ "Magic-extracted netlist" if lib.kind == "extracted" else "the kit's plain netlist" }}, cornerMOSlv {{ lib.mos }}, {{ lib.record.vdd }} V, {{ "%g" % lib.temperature }} C){% if not loop.last %}; {% endif %}{% endfor %}.

## Gates
| gate | subject | verdict | summary |
|---|---|---|---|
{% for r in results %}
| {{ r.gate }} | {{ r.subject }} | {{ "PASS" if r.passed else "FAIL" }} | {{ r.summary | replace("|", "/") | truncate(300) }} |
{% endfor %}

## Index grids
The specification asks that the index grids match the shipped header's. The cells fall in families by
the load index their shipped tables give (sg13g2_buf_8's own reaches 2.4 pF), one template a family.
Each written template holds every index value of its family's shipped grid exactly (the
TIMING_DELAY_7x7ds1 input transitions, at a supply below the nominal one times the stated factor; the
family's shipped loads), and more: a refinement pass, run before the
final sweep, inserts the geometric midpoint of each interval where the interpolation of the nodes
misses a training point on a grid line by more than half the specification's bound (2.5 % or 1 ps),
over a fixed number of rounds with a fixed cap of inserted values per axis. Round 1 trains on the
shipped (or scaled) grid itself; its worst miss, below, is what bilinear interpolation on that grid
alone gives at those points in this run.

{% for lib in libraries %}
{% set rec = lib.record %}
### {{ lib.library }} ({{ rec.vdd }} V, cornerMOSlv {{ lib.mos }}, {{ "%g" % lib.temperature }} C)
{% if rec.slew_factor %}
- Input-transition index: {{ rec.slew_factor.text }}.
{% else %}
- Input-transition index: the shipped one (of the shipped file of its point).
{% endif %}
- Timing groups: {{ rec.groups | length }} ({% for kind in ["positive_unate", "negative_unate", "non_unate"] %}{{ rec.groups | selectattr("sense", "equalto", kind) | list | length }} {{ kind }}{% if not loop.last %}, {% endif %}{% endfor %}; {{ rec.groups | selectattr("when") | list | length }} of them when-conditioned).
{% for g in rec.state_spread %}
- {{ g.cell }} {{ g.pin }}: one unconditioned group over the states {{ g.states | join(", ") }} (one drive network), written as their worst; the states differ by up to {{ pct(g.delay) }} in delay and {{ pct(g.transition) }} in transition at one node of this run.
{% endfor %}
{% for fam in rec.families %}
- Template {{ fam.grid.template }} ({{ fam.cells | join(", ") }}), {{ fam.grid.slews | length }} x {{ fam.grid.loads | length }} (* inserted by this run):
  - index_1 (ns): {% for v in fam.grid.slews %}{{ ns(v) }}{% if v not in fam.base_grid.slews %}*{% endif %}{% if not loop.last %}, {% endif %}{% endfor %}

  - index_2 (fF): {% for v in fam.grid.loads %}{{ ff(v) }}{% if v not in fam.base_grid.loads %}*{% endif %}{% if not loop.last %}, {% endif %}{% endfor %}

{% for i in fam.refinement.inserted %}
  - Round {{ i.round }} inserted {{ ns(i.value) + " ns into index_1" if i.axis == "index_1" else ff(i.value) + " fF into index_2" }}
    (interval {{ ns(i.lo) if i.axis == "index_1" else ff(i.lo) }} to {{ ns(i.hi) if i.axis == "index_1" else ff(i.hi) }}): {{ i.cause.label }}.
{% endfor %}
{% for cell, value in rec.domain.floors.items() if cell in fam.cells %}
  - Inserted {{ ff(value) }} fF into index_2 as the declared load floor of {{ cell }} (below).
{% endfor %}
{% if not fam.refinement.rounds %}
  - No refinement of its own: the refined grid of {{ rec.grids_from }} (every shipped index value of this point is in it; values marked * are that run's insertions and this run's floors); the unseen-points gate judges this library on it.
{% else %}
{% if fam.refinement.unresolved %}
  - After the last round, {{ fam.refinement.unresolved | length }} training-point misses remained (rounds or cap spent); the unseen-points gate judges the result.
{% else %}
  - After the last round no training point missed half the bound.
{% endif %}
{% set first = fam.refinement.rounds[0] %}
  - Round 1, on the shipped{{ " (scaled)" if rec.slew_factor else "" }} grid{{ " with the declared floors" if rec.domain.floors else "" }}: {% if first.worst %}worst training-point error {{ pct(first.worst.relative_error) }}: {{ first.worst.label }}{% else %}no training point missed half the bound{% endif %}.
  - Rounds: {% for r in fam.refinement.rounds %}round {{ r.round }} on a {{ r.grid[0] }}x{{ r.grid[1] }} grid, {{ r.training_points }} training points an arc and edge, {{ r.misses }} misses{% if not loop.last %}; {% endif %}{% endfor %}.
{% endif %}
{% endfor %}
- ngspice cost of this run, every family ({{ "points" }} = state x edge x point; transients include both passes and retries):
{% if rec.costs.refinement.points %}
  the shipped{{ " (scaled)" if rec.slew_factor else "" }} grids alone{{ ", with the declared floors," if rec.domain.floors else "" }} (round 1's node sweeps) {{ rec.costs.shipped_grid.points }} points, {{ rec.costs.shipped_grid.transients }} transients, {{ "%.1f" % rec.costs.shipped_grid.cpu_seconds }} CPU s;
{% endif %}
  with refinement: domain probe {{ rec.costs.domain_probe.points }} points, {{ "%.1f" % rec.costs.domain_probe.cpu_seconds }} CPU s;
  refinement rounds {{ rec.costs.refinement.points }} points, {{ "%.1f" % rec.costs.refinement.cpu_seconds }} CPU s;
  final tables: {{ rec.costs.final_sweep.taken_from_refinement }} points taken from the refinement's runs at the final grid's nodes, {{ rec.costs.final_sweep.points }} points run afresh ({{ rec.costs.final_sweep.transients }} transients, {{ "%.1f" % rec.costs.final_sweep.cpu_seconds }} CPU s).

{% endfor %}
## Declared load floors (min_capacitance)
At a supply below threshold, a slow input and a light load give delays that change sign (the output
crosses 50 % before the input does), and near that zero line no table meets the relative bound. Each
output pin carries min_capacitance: the grid's first load where every delay of the cell is positive
at the largest input transition over the first load interval, or else the smallest probe load from
which they all are (measured by this run's domain probe). The unseen-points gate covers loads from it
up; the points below it are run and each miss stands on the unmet list.
{% for lib in libraries %}
{% for f in lib.floors %}
- {{ lib.library }} {{ f.cell }}/{{ f.pin }}: min_capacitance {{ ff(f.value) }} fF.
{% endfor %}
{% for p in lib.probes %}
  - {{ p.cell }} {{ p.pin }}{{ " (" + p.state + ")" if p.state else "" }} input {{ p.in_edge }} at {{ ns(p.slew) }} ns: {% if p.below %}delay {{ ns(p.below[1]) }} ns at {{ ff(p.below[0]) }} fF, {% endif %}{{ ns(p.at[1]) }} ns at {{ ff(p.at[0]) }} fF.
{% endfor %}
{% endfor %}

## Kit median (each library at one of the kit's shipped points against the shipped file of that point, at the 49 shipped nodes of every table)
Limit: 10 % for the extracted netlist, 25 % for the plain one (the specification's); each table's own median is judged.
{% for km in kit_median %}

### {{ km.label }}: {{ "PASS" if km.passed else "FAIL" }} ({{ km.kind }}, limit {{ "%g" % (km.limit * 100) }} %, against {{ km.shipped }})
{% for kind, value in km.medians.items() %}
- {{ kind }}: median error {{ "%.1f" % (value * 100) }} % over every table of the type
{% endfor %}
{% if km.table_medians %}
- {{ km.table_medians | length }} tables, greatest table median {{ "%.1f" % ((km.table_medians.values() | max) * 100) }} %.

| table (cell, related pin -> output, when, type) | median error |
|---|---|
{% for label, value in km.table_medians.items() %}
| {{ label }} | {{ "%.1f" % (value * 100) }} % |
{% endfor %}
{% endif %}
{% endfor %}

## Unseen points
Direct runs (an ngspice deck of the check's own, measured by `.meas`) at the gate's fixed positions:
at least one point in every interval of each axis of the refined grid, the four corner cells among
them, at fractions that neither the refinement pass nor the leave-out check ran.
{% for r in unseen %}
{% set f = r.figures %}
- {{ r.subject }}: {{ f.points }} gated comparisons over {{ f.tables }} tables ({{ f.per_table_min }} to {{ f.per_table_max }} a table); worst error {{ pct(f.worst_relative) }} ({{ "%.2f" % f.worst_of_allowed }} of the bound, at {{ f.worst_at }}).
  - Inside each cell's shipped first load interval (1 fF to 23.4 fF; sg13g2_buf_8 1 fF to 187.2 fF): {% if f.first_interval_points %}{{ f.first_interval_points }} comparisons, worst {{ pct(f.first_interval_worst_relative) }}.{% else %}no gated point.{% endif %}

  - Below the declared floors: {% if f.outside_rows %}{{ f.outside_rows }} comparisons, {{ f.outside_misses }} miss, worst {{ pct(f.outside_worst_relative) }} (each miss on the unmet list).{% else %}no point (no floor above the grid's first load).{% endif %}

  - Worst a cell: {% for cell, w in f.per_cell.items() %}{{ cell }} {{ pct(w.relative) }} ({{ "%.2f" % w.of_bound }} of the bound){% if not loop.last %}; {% endif %}{% endfor %}.
  - At {{ f.on_grid_nodes }} grid nodes ({{ f.on_grid_rows }} comparisons) the same decks agree with the tables within {{ "%.3f" % (f.on_grid_worst_relative * 100) }} % ({{ "%.3g" % (f.on_grid_worst_abs * 1e12) }} ps at most).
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
