* {{ name }}: {{ variant }} rhigh ladder of {{ taps_squares | length }} taps ({{ "%.1f" | format(taps_squares[0]) }} to {{ "%.1f" | format(taps_squares[-1]) }} squares), force and sense muxes {{ groups }} x {{ per_group }}
.subckt {{ name }} {{ ports | join(" ") }}
{% for length in base %}
XRB{{ loop.index0 }} {{ "ref" if loop.first else "b%d" % loop.index0 }} {{ "t0" if loop.last else "b%d" % loop.index }} vss rhigh w={{ width | um }} l={{ length | um }} b=0 m=1
{% endfor %}
{% for length in strips %}
XR{{ loop.index }} t{{ loop.index0 }} t{{ loop.index }} vss rhigh w={{ width | um }} l={{ length | um }} b=0 m=1
{% endfor %}
{% for tap in range(groups * per_group) %}
{% set group = tap // per_group %}
{% set select = tap % per_group %}
{% for bus, side in (("fg", "F"), ("sg", "S")) %}
{% for device in switch_devices(switch, "gl%d" % select) %}
XS{{ side }}{{ device.tag }}{{ tap }} {{ bus }}{{ group }} {{ device.gate }} t{{ tap }} {{ device.body }} {{ device.model }} w={{ switch.w | um }} l={{ switch.l | um }} ng={{ switch.fingers }} m=1
{% endfor %}
{% endfor %}
{% endfor %}
{% for group in range(groups) %}
{% for bus, out, side in (("fg", "setf", "F"), ("sg", "sets", "S")) %}
{% for device in switch_devices(group_switch, "gh%d" % group) %}
XG{{ side }}{{ device.tag }}{{ group }} {{ out }} {{ device.gate }} {{ bus }}{{ group }} {{ device.body }} {{ device.model }} w={{ group_switch.w | um }} l={{ group_switch.l | um }} ng={{ group_switch.fingers }} m=1
{% endfor %}
{% endfor %}
{% endfor %}
.ends {{ name }}
