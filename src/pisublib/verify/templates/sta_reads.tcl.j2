# OpenSTA read check: every Liberty, the netlist, path reports, SDF written and read back.
{% for lib in libraries %}
read_liberty {{ lib | tcl }}
{% endfor %}
read_verilog {{ netlist | tcl }}
link_design {{ top }}
puts "PISUBLIB-SECTION units"
report_units
{% for edge in edges %}
puts "PISUBLIB-SECTION before_sdf_{{ edge }}"
report_checks -{{ edge }}_from [get_ports {{ input_port | tcl }}] -to [get_ports {{ output_port | tcl }}] -unconstrained -path_delay max -format full -digits {{ digits }}
{% endfor %}
write_sdf -digits {{ sdf_digits }} {{ sdf | tcl }}
read_sdf {{ sdf | tcl }}
{% for edge in edges %}
puts "PISUBLIB-SECTION after_sdf_{{ edge }}"
report_checks -{{ edge }}_from [get_ports {{ input_port | tcl }}] -to [get_ports {{ output_port | tcl }}] -unconstrained -path_delay max -format full -digits {{ digits }}
{% endfor %}
puts "PISUBLIB-SECTION end"
puts "{{ done_marker }}"
