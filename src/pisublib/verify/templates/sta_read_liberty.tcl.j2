# OpenSTA reads Liberty files and nothing else: any warning or error fails the read.
{% for lib in libraries %}
read_liberty {{ lib | tcl }}
{% endfor %}
puts "{{ done_marker }}"
