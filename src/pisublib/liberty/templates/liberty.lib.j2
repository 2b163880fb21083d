{#- Liberty text from the neutral Group tree (pisublib.liberty.model).
    Two spaces of indent a level; token text and quoting exactly as held;
    tables in the usual multi-line "values ( \" form. -#}
{%- macro quote(text, quoted) -%}
{%- if quoted %}"{{ text }}"{% else %}{{ text }}{% endif -%}
{%- endmacro -%}

{%- macro arglist(values, quoted) -%}
{%- for value in values %}{{ quote(value, quoted[loop.index0]) }}{% if not loop.last %}, {% endif %}{% endfor -%}
{%- endmacro -%}

{%- macro open_group(g, depth) -%}
{{ "  " * depth }}{{ g.kind }} ({{ arglist(g.args, g.args_quoted) }}) {
{% endmacro -%}

{%- macro close_group(g, depth) -%}
{{ "  " * depth }}}
{% endmacro -%}

{%- macro table_values(a, depth) -%}
{{ "  " * depth }}{{ a.name }} ( \
{% for value in a.values -%}
{{ "  " * (depth + 1) }}{{ quote(value, a.quoted[loop.index0]) }}{% if not loop.last %},{% endif %} \
{% endfor -%}
{{ "  " * depth }});
{% endmacro -%}

{%- macro item(i, depth) -%}
{%- if i.node == "group" -%}
{{ group(i, depth) }}
{%- elif i.node == "attribute" -%}
{{ "  " * depth }}{{ i.name }} : {{ quote(i.value, i.quoted) }}{% if i.semicolon %};{% endif %}
{% elif i.node == "complex" and i.name == "values" and i.values -%}
{{ table_values(i, depth) }}
{%- else -%}
{{ "  " * depth }}{{ i.name }} ({{ arglist(i.values, i.quoted) }});
{% endif -%}
{%- endmacro -%}

{%- macro group(g, depth) -%}
{{ open_group(g, depth) }}
{%- for i in g.items %}{{ item(i, depth + 1) }}{% endfor -%}
{{ close_group(g, depth) }}
{%- endmacro -%}
