{% import "ring.tcl.j2" as ring %}
drc off
units internal
snap internal

# DEVICES
{% for device in devices %}
set {{ device.key }} [magic::gencell_makecell sky130::{{ device.model }} {{ device.parameters }}]
{% endfor %}

load {{ cell }}
units internal
snap internal

# PLACEMENT
{% for place in instances %}
box values {{ place.x }} {{ place.y }} {{ place.x }} {{ place.y }}
getcell ${{ place.key }} child 0 0
{% endfor %}
{% for place in children %}
box values {{ place.x }} {{ place.y }} {{ place.x }} {{ place.y }}
getcell {{ place.name }} child 0 0
{% endfor %}

# WELLS
{% for layer, rect in wells %}
box values {{ rect | join(' ') }}
paint {{ layer }}
{% endfor %}

# GUARD RINGS
{% for guard in rings %}
{{ ring.draw(guard) }}
{% endfor %}

# ROUTING
{% for layer, rect in wires %}
box values {{ rect | join(' ') }}
paint {{ layer }}
{% endfor %}

# PORTS
{% for port in ports %}
box values {{ port.rect | join(' ') }}
label {{ port.name }} FreeSans 0.1um 0 0 0 c {{ port.layer }}
port {{ port.name }} make {{ loop.index }}
port {{ port.name }} class inout
port {{ port.name }} use {{ port.use }}
{% endfor %}

# ABUTMENT BOX
property FIXED_BBOX "{{ box | join(' ') }}"

select top cell
writeall force
gds write {{ gds }}
quit -noprompt
