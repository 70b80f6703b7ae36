* {{ name }}: Gm-C biquad, two transconductors with their own ladders and one capacitor array
.subckt {{ name }} {{ ports | join(" ") }}
* INTEGRATORS
XG1 lp out vcm setf1 sets1 v1 wake ibias vq vdd vss ota
XG2 v1 out vcm setf2 sets2 out wake ibias vq vdd vss ota

* LADDERS
XL1 vcm setf1 sets1 {{ selects | join(" ") }} vss rset_ladder
XL2 vcm setf2 sets2 {{ selects | join(" ") }} vss rset_ladder

* CAPACITORS
XC v1 bp out hp vss cmim_20p
.ends {{ name }}
