* {{ name }}: cap_cmim units of {{ w | um }} x {{ l | um }}, {{ about }}
.subckt {{ name }} {{ ports | join(" ") }}
{% for unit in units %}
{{ unit.name }} {{ unit.top }} {{ unit.bottom }} cap_cmim w={{ w | um }} l={{ l | um }} m=1
{% endfor %}
.ends {{ name }}
