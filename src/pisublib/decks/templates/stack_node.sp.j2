* pisublib stack-node operating points: {{ conditions|length }} bias conditions, {{ supplies|length }} supplies
* Each condition is one instance of a kit cell; a pin held at the supply or at 0 has a voltage source
* of its own, and the loop below alters the supply and every source held at the supply together.
.lib {{ corner_lib }} {{ corner }}
.include {{ netlist }}
.temp {{ temperature }}
vdd vdd 0 {{ supplies[0].value }}
vss vss 0 0
{% for c in conditions %}
* {{ c.key }}: {{ c.text }}
{% for s in c.sources %}
v{{ c.key }}_{{ s.pin }} {{ s.node }} 0 {{ supplies[0].value if s.high else 0 }}
{% endfor %}
x{{ c.key }} {{ c.connections|join(" ") }} {{ c.cell }}
{% endfor %}
.control
set num_threads=1
* counts, not seconds: one operating point a supply, Newton iterations at most itl1 (and itl2)
option{% for k, v in iterations.items() %} {{ k }}={{ v }}{% endfor %}

{% for s in supplies %}
alter vdd dc = {{ s.value }}
{% for c in conditions %}
{% for src in c.sources if src.high %}
alter v{{ c.key }}_{{ src.pin }} dc = {{ s.value }}
{% endfor %}
{% endfor %}
op
let vsup = v(vdd)
{% for c in conditions %}
let vnode = v({{ c.node }})
echo "STACK {{ c.key }} {{ s.index }} $&vsup $&vnode"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
