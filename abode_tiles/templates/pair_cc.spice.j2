* {{ name }}: ABBA input pair, A and B in their own n-wells, dummies at the row ends
.subckt {{ name }} {{ ports | join(" ") }}
{% for half in (1, 2) %}
XMA{{ half }} da ga s ba sg13_lv_pmos w={{ (finger_w * half_fingers) | um }} l={{ l | um }} ng={{ half_fingers }} m=1
{% endfor %}
XMB db gb s bb sg13_lv_pmos w={{ (finger_w * half_fingers * 2) | um }} l={{ l | um }} ng={{ half_fingers * 2 }} m=1
{% for row, body in (("A1", "ba"), ("B", "bb"), ("A2", "ba")) %}
{% for side in ("L", "R") %}
XMD{{ row }}{{ side }} s {{ body }} s {{ body }} sg13_lv_pmos w={{ dummy_w | um }} l={{ l | um }} ng=1 m=1
{% endfor %}
{% endfor %}
.ends {{ name }}
