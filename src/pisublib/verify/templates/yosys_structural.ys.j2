# Reads the structural netlist {{ top }} over the cells of {{ liberty }} and writes it as JSON.
read_liberty -lib {{ liberty | ys }}
read_verilog {{ netlist | ys }}
hierarchy -check -top {{ top }}
select -assert-min 1 t:*
select -assert-none t:*{% for cell in cells %} t:{{ cell }} %d{% endfor %}

write_json {{ json | ys }}
log {{ done_marker }}
