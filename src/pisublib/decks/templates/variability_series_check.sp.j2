{% from "variability_cell.sp.j2" import cell_subckt %}
* pisublib variability: the series gate source on one {{ model }}, {{ shifted|length }} values of delta-Vth
* corner {{ corner }}, {{ temperature }} C; |Vds| {{ vds }} V, |Vgs| swept {{ sweep_start }} to {{ sweep_stop }} V
* xplain: the device as the kit netlist has it, no source at its gate; xdvth_<k>: the same device
* written by the study's own macro (variability_cell.sp.j2), its gate behind the series source.
* {{ "NMOS: gate and drain sources put +V on the nodes." if polarity > 0 else "PMOS: gate and drain sources are reversed, so the nodes sit at -V and the sweep runs in magnitudes." }}
.lib {{ corner_lib }} {{ corner }}
.temp {{ temperature }}
{% for d in shifted %}
{{ cell_subckt("dvth_" ~ loop.index0, ["D", "G", "S", "B"], [d]) }}
{% endfor %}
{% if polarity > 0 %}
vg g 0 dc 0
vd_plain d_plain 0 dc {{ vds }}
{% for d in shifted %}
vd_{{ loop.index0 }} d_{{ loop.index0 }} 0 dc {{ vds }}
{% endfor %}
{% else %}
vg 0 g dc 0
vd_plain 0 d_plain dc {{ vds }}
{% for d in shifted %}
vd_{{ loop.index0 }} 0 d_{{ loop.index0 }} dc {{ vds }}
{% endfor %}
{% endif %}
xplain d_plain g 0 0 {{ plain.model }} w={{ plain.w }} l={{ plain.l }} ng={{ plain.ng }} {{ plain.geometry }} m=1
{% for d in shifted %}
xdvth_{{ loop.index0 }} d_{{ loop.index0 }} g 0 0 dvth_{{ loop.index0 }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vg {{ sweep_start }} {{ sweep_stop }} {{ sweep_step }}
wrdata {{ data }} i(vd_plain){% for d in shifted %} i(vd_{{ loop.index0 }}){% endfor %}

.endc
.end
