* {{ name }}: one {{ model }} finger row with its body tap
.subckt {{ name }} d g s b{% for port in extra_ports | default([]) %} {{ port }}{% endfor %}

XM1 d g s b {{ model }} w={{ w | um }} l={{ l | um }} ng={{ ng }} m=1
.ends {{ name }}
