* {{ name }}: Gm-C biquad of two BD-QFG transconductors and two 20 pF capacitors, LP, BP and HP inputs
.subckt {{ name }} {{ ports | join(" ") }}
* TRANSCONDUCTORS
* Gm1 drives v1 from lp (+) and out (-), Gm2 drives out from v1 (+) and out (-)
XG1 lp out vcm setf1 sets1 v1 wake ibias vq vdd vss ota
XG2 v1 out vcm setf2 sets2 out wake ibias vq vdd vss ota

* RSET LADDERS
* one select code for both
XR1 vcm setf1 sets1 {{ selects | join(" ") }} vss rset_ladder
XR2 vcm setf2 sets2 {{ selects | join(" ") }} vss rset_ladder

* CAPACITORS
* The bottom plates go to bp and hp, because their parasitic to the substrate is then driven by the input
* source, where it loads neither integrating node nor splits the BP and HP signals.
XC v1 bp out hp vss cmim_20p
.ends {{ name }}
