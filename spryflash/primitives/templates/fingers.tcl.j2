drc off
snap internal
crashbackups stop
if {[catch {
{% for device in devices %}
# DEVICE {{ device.name }}
load {{ device.name }} -silent
box values 0 0 0 0
sky130::{{ device.model }}_draw [dict merge [sky130::{{ device.model }}_defaults] [dict create {{ device.parameters }}]]
property FIXED_BBOX ""
save {{ device.name }}
{% endfor %}
} message]} {
    puts stderr "BUILD FAILED: $message"
    exit 3
}
quit -noprompt
