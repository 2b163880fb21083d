# Proves the mapped {{ top }} equal to its RTL, the cells taken from {{ cell_models_source }}.
read_verilog {{ rtl | ys }}
proc
rename {{ top }} gold
{% if cell_models_liberty %}
read_liberty {{ cell_models | ys }}
{% else %}
read_verilog {{ cell_models | ys }}
{% endif %}
read_verilog {{ mapped_verilog | ys }}
rename {{ top }} gate
hierarchy -check
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
select -assert-min 1 miter/t:$assert
select -assert-none miter/t:* miter/t:$* %d
sat -verify -prove-asserts -show-ports miter
log {{ done_marker }}
