{% set ports = ports | default(["d", "g", "s", "b"]) %}
{% set body = body | default("b") %}
* {{ name }}: one {{ model }} finger row with its body tap
.subckt {{ name }} {{ ports | join(" ") }}
XM1 d g s {{ body }} {{ model }} w={{ w | um }} l={{ l | um }} ng={{ ng }} m=1
.ends {{ name }}
