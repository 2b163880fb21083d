# Maps {{ top }} with the cells of {{ source | ys }} through ABC (abc -liberty, ABC's default script)
# and writes the mapped netlist.  {{ liberty }} is a copy of it named by a hash of its bytes.
read_liberty -lib {{ liberty | ys }}
read_verilog {{ rtl | ys }}
synth -flatten -top {{ top }}
abc -liberty {{ liberty | ys }}
opt_clean -purge
# every cell left must be one of the library's: no generic cell, no other cell
select -assert-min 1 t:*
select -assert-none t:*{% for cell in cells %} t:{{ cell }} %d{% endfor %}

stat
write_verilog -noattr -noexpr {{ mapped_verilog | ys }}
write_json {{ mapped_json | ys }}
log {{ done_marker }}
