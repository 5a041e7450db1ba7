{% macro draw(guard) -%}
{% for segment in guard.segments %}
box values {{ segment.band | join(' ') }}
paint {{ guard.tap }}
paint locali
paint metal1
box values {{ segment.cut | join(' ') }}
paint {{ guard.contact }}
paint viali
{% endfor %}
{%- endmacro %}
