* {{ cell.name }}, written by dinramp.netlist
.subckt {{ cell.name }} {{ ports | join(' ') }}
{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} {{ device.model }} W={{ device.width }} L={{ device.length }}
{% endfor -%}
{% for capacitor in capacitors -%}
X{{ capacitor.name }} {{ capacitor.top }} {{ capacitor.bottom }} {{ capacitor.model }} W={{ capacitor.width }} L={{ capacitor.length }}
{% endfor -%}
{% for instance in instances -%}
{{ instance.name }} {{ instance.nets | join(' ') }} {{ instance.cell }}
{% endfor -%}
.ends {{ cell.name }}
