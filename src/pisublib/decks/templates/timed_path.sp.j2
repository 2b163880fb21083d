* Timed path {{ path_name }} at {{ supply_label }}: {{ input_port }} -> {{ output_port }}, transistor level
* input ramp: full swing in {{ full_ramp }} s ({{ slew_low_pct }}-{{ slew_high_pct }}% in {{ threshold_time }} s); load {{ load }} F
.lib {{ corner_lib }} {{ corner }}
.include {{ stdcell_spice }}
.temp {{ temperature }}

Vvdd vdd 0 {{ vdd }}
Vvss vss 0 0
{% for source in dc_sources %}
V{{ source.name }} {{ source.node }} 0 DC {{ source.level }}
{% endfor %}
Vstim {{ in_node }} 0 PWL(0 0 {{ t_rise_start }} 0 {{ t_rise_end }} {{ vdd }} {{ t_fall_start }} {{ vdd }} {{ t_fall_end }} 0)
Cload {{ out_node }} 0 {{ load }}
{% for node in net_nodes %}
Cnet_{{ loop.index }} {{ node }} 0 {{ net_load }}
{% endfor %}

{% for line in instances %}
{{ line }}
{% endfor %}

* one thread a run: ngspice otherwise starts two, whatever OMP_NUM_THREADS says
.options num_threads=1
.tran {{ t_step }} {{ t_stop }} 0 {{ t_max_step }}
{% for m in measures %}
.meas tran {{ m }}
{% endfor %}
.control
* the .tran card runs in batch mode after this block; it stops after $pisublib_step_limit time points
* (pisublib.sim.ngspice.STEP_LIMIT), and a run that reaches it fails
stop after $pisublib_step_limit
.endc
.end
