* {{ name }}: one {{ model }} finger row of the transconductor, a shorted dummy at each end
.subckt {{ name }} {{ ports | join(" ") }}
XM d g s b {{ model }} w={{ w | um }} l={{ l | um }} ng={{ fingers }} m=1
{% for side, net in (("L", "s"), ("R", outer)) %}
XMD{{ side }} {{ net }} b {{ net }} b {{ model }} w={{ finger_w | um }} l={{ l | um }} ng=1 m=1
{% endfor %}
.ends {{ name }}
