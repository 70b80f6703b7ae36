* {{ name }}: {{ kind }} cascode mirror 1:{{ ratio }}, units {{ order | join(" ") }}, gates of the mirror on iin
.subckt {{ name }} {{ ports | join(" ") }}
XMA na iin {{ rail }} {{ rail }} {{ model }} w={{ (mirror.finger_w * 2 * units_in) | um }} l={{ mirror.l | um }} ng={{ 2 * units_in }} m=1
XMB nb iin {{ rail }} {{ rail }} {{ model }} w={{ (mirror.finger_w * 2 * units_out) | um }} l={{ mirror.l | um }} ng={{ 2 * units_out }} m=1
XMCA iin vcas na {{ rail }} {{ model }} w={{ (cascode.finger_w * 2 * units_in) | um }} l={{ cascode.l | um }} ng={{ 2 * units_in }} m=1
XMCB iout vcas nb {{ rail }} {{ model }} w={{ (cascode.finger_w * 2 * units_out) | um }} l={{ cascode.l | um }} ng={{ 2 * units_out }} m=1
{% for side in ("L", "R") %}
XMDM{{ side }} {{ rail }} {{ rail }} {{ rail }} {{ rail }} {{ model }} w={{ mirror.finger_w | um }} l={{ mirror.l | um }} ng=1 m=1
{% endfor %}
{% for side, unit in (("L", order[0]), ("R", order[-1])) %}
{% set node = "na" if unit == "A" else "nb" %}
XMDC{{ side }} {{ node }} {{ rail }} {{ node }} {{ rail }} {{ model }} w={{ cascode.finger_w | um }} l={{ cascode.l | um }} ng=1 m=1
{% endfor %}
.ends {{ name }}
