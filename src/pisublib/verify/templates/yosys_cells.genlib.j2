# genlib for ABC, written from the cell functions and areas of {{ source }}
{% for cell in cells %}
GATE {{ cell.name }} {{ cell.area }} {{ cell.output }}={{ cell.expression }};
PIN * UNKNOWN 1 999 1 0 1 0
{% endfor %}
