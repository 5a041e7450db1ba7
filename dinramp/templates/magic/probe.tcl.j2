drc off
{% for device in devices %}
set name [magic::gencell_makecell sky130::{{ device.model }} {{ device.parameters }}]
load $name
save $name
puts "PROBE {{ device.key }} $name"
{% endfor %}
quit -noprompt
