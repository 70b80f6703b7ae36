* {{ name }}: one rhigh strip with a substrate tap
.subckt {{ name }} a b vss
XR1 a b vss rhigh w={{ w | um }} l={{ l | um }} b=0 m=1
.ends {{ name }}
