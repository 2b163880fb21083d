# OpenSTA timed path: arrival at {{ output_port }} for each edge of {{ input_port }} under the SDC.
read_liberty {{ library | tcl }}
read_verilog {{ netlist | tcl }}
link_design {{ top }}
read_sdc {{ sdc | tcl }}
puts "PISUBLIB-SECTION units"
report_units
{% for edge in edges %}
puts "PISUBLIB-SECTION path_{{ edge }}"
report_checks -{{ edge }}_from [get_ports {{ input_port | tcl }}] -to [get_ports {{ output_port | tcl }}] -unconstrained -path_delay max -format full -digits {{ digits }}
{% endfor %}
puts "PISUBLIB-SECTION end"
puts "{{ done_marker }}"
