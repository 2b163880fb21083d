{#- The report's table of plain and extracted libraries against one shipped file
    (verify.kit_median_compare.side_by_side). -#}
{% macro pct(v) %}{% if v == v %}{{ "%.1f" % (v * 100) }} %{% else %}-{% endif %}{% endmacro %}
{% macro ratio(v) %}{% if v == v %}{{ "%.3f" % v }}{% else %}-{% endif %}{% endmacro %}
{{ plain }} (plain netlist) and {{ extracted }} (extracted netlist) against {{ kit }}, made by {{ run }}: each table's own median error over the shipped nodes, and the extracted-over-plain ratio of the two written tables at the nodes both hold (what the parasitics add).

| table (cell, related pin -> output, when, type) | plain | extracted | extracted / plain: median | least | greatest | nodes |
|---|---|---|---|---|---|---|
{% for r in rows %}
| {{ r.label }} | {{ pct(r.plain) }} | {{ pct(r.extracted) }} | {{ ratio(r.ratio_median) }} | {{ ratio(r.ratio_least) }} | {{ ratio(r.ratio_greatest) }} | {{ r.shared_nodes }}{% if r.problem %} ({{ r.problem }}){% endif %} |
{% endfor %}
