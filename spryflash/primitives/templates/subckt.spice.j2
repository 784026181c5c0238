* {{ name }}, written from its parameters by spryflash.primitives
.subckt {{ name }} {{ ports | join(' ') }}
{% for device in devices %}
{{ device.line }}
{% endfor %}
.ends {{ name }}
