* {{ name }}: {{ about }}
.subckt {{ name }} {{ ports | join(" ") }}
{% for device in sink %}
{{ device.name }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} {{ device.model }} w={{ device.w | um }} l={{ device.l | um }} ng={{ device.fingers }} m=1
{% endfor %}
{% if switch.kind == "nmos" %}
XMW qfg wake {{ switch.to }} vss sg13_lv_nmos w={{ switch.w | um }} l={{ switch.l | um }} ng=1 m=1
{% else %}
XMW qfg wakeb {{ switch.to }} {{ "wakeb" if switch.well == "gate" else "vdd" }} sg13_lv_pmos w={{ switch.w | um }} l={{ switch.l | um }} ng=1 m=1
XMIP wakeb wake vdd vdd sg13_lv_pmos w={{ inverter.pmos_w | um }} l={{ inverter.pmos_l | um }} ng=1 m=1
XMIN wakeb wake vss vss sg13_lv_nmos w={{ inverter.nmos_w | um }} l={{ inverter.nmos_l | um }} ng=1 m=1
{% endif %}
.ends {{ name }}
