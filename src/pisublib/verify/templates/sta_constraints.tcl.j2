# SDC for the timed path {{ path_name }} at {{ supply_label }}: the stimulus of the ngspice deck.
# Values in the library's units; set_units makes OpenSTA warn if they differ from the library's.
set_units -time {{ time_unit }} -capacitance {{ cap_unit }}
set_input_transition {{ input_transition }} [get_ports {{ input_port | tcl }}]
set_load {{ load }} [get_ports {{ output_port | tcl }}]
{% if net_load != "0" %}
set_load {{ net_load }} [get_nets *]
{% endif %}
{% for port, value in case_values %}
set_case_analysis {{ value }} [get_ports {{ port | tcl }}]
{% endfor %}
