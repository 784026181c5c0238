drc off
snap internal
crashbackups stop
if {[catch {
# CELL {{ layout.name }}
load {{ layout.name }} -silent
box values 0 0 0 0
{% for operation, what, where in layout.operations %}
{% if operation == "paint" %}
box values {{ where.tcl() }}
paint {{ what }}
{% elif operation == "erase" %}
box values {{ where.tcl() }}
erase {{ what }}
{% elif operation == "via" %}
box values {{ where.tcl() }}
sky130::{{ what }}_draw
{% elif operation == "place" %}
box values {{ fmt(where[0][0]) }}um {{ fmt(where[0][1]) }}um {{ fmt(where[0][0]) }}um {{ fmt(where[0][1]) }}um
getcell {{ what }} {{ where[1] }} child 0 0
{% elif operation == "tcl" %}
{{ what }}
{% endif %}
{% endfor %}
# PORTS
{% for pin in layout.pins %}
box values {{ pin.rect.tcl() }}
label {{ pin.name }} c {{ pin.layer }}
port make {{ port_order.index(pin.name) + 1 }}
{% endfor %}
{% for pin in layout.labels %}
box values {{ pin.rect.tcl() }}
label {{ pin.name }} c {{ pin.layer }}
{% endfor %}
property FIXED_BBOX ""
select clear
save {{ layout.name }}
gds write {{ gds_path }}
} message]} {
    puts stderr "BUILD FAILED: $message"
    exit 3
}
quit -noprompt
