{% macro device(name, d, g, s, b, size) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ size.model }} w={{ size.w | um }} l={{ size.l | um }} ng={{ size.fingers }} m=1
{% endmacro %}
* {{ name }}: BD-QFG transconductor, two input pairs into one error node, set and out branches driven from it
.subckt {{ name }} {{ ports | join(" ") }}
* INPUT PAIRS
* M1 (sets) and M4 (inn) drain into the diode side of the load, M2 (inp) and M3 (ref) into the error node
XP1 tail1 diode error qfg1 qfg2 sets inp vss pair_cc
XP2 tail2 error diode qfg3 qfg4 ref inn vss pair_cc
{{ device("XM5", "tail1", "pbias", "vdd", "vdd", devices.tail) -}}
{{ device("XM6", "tail2", "pbias", "vdd", "vdd", devices.tail) -}}

* QUASI-FLOATING GATES
XC1 qfg1 sets cmim_0p1
XC2 qfg2 inp cmim_0p1
XC3 qfg3 ref cmim_0p1
XC4 qfg4 inn cmim_0p1
XB1 qfg1 wake vq vdd vss qfg_bias
XB2 qfg2 wake vq vdd vss qfg_bias
XB3 qfg3 wake vq vdd vss qfg_bias
XB4 qfg4 wake vq vdd vss qfg_bias

* FIRST-STAGE LOAD
XN1 diode error vcn vss mirror_cas_n
{% for unit in range(compensation_units) %}
XCE{{ unit + 1 }} error vss cmim_0p1
{% endfor %}

* SET-LOOP COMPENSATION
* Miller capacitor from setf with a nulling resistor. Its bottom plate sits on the resistor side, away from setf,
* because every capacitive current out of setf is copied to out.
XCC setf miller cmim_2p
XRZ miller error vss rhigh w={{ nulling.w | um }} l={{ nulling.l | um }} b=0 m=1

* SET AND OUT BRANCHES
{{ device("XM9", "sink9", "error", "vss", "vss", devices.sink) -}}
{{ device("XM9C", "setf", "vcn", "sink9", "vss", devices.set_cascode) -}}
{{ device("XM10", "sink10", "error", "vss", "vss", devices.sink) -}}
{{ device("XM10C", "out", "vcn", "sink10", "vss", devices.sink_cascode) -}}
{{ device("XM11", "source11", "pbias", "vdd", "vdd", devices.source) -}}
{{ device("XM11C", "setf", "vcp", "source11", "vdd", devices.source_cascode) -}}
{{ device("XM12", "source12", "pbias", "vdd", "vdd", devices.source) -}}
{{ device("XM12C", "out", "vcp", "source12", "vdd", devices.source_cascode) -}}

* BIAS
{{ device("XM13", "ibias", "ibias", "vss", "vss", devices.bias_n) -}}
{{ device("XM7", "pbias", "ibias", "vss", "vss", devices.bias_n) -}}
{{ device("XM8", "pbias", "pbias", "vdd", "vdd", devices.bias_p) -}}
{{ device("XM14", "vcn", "pbias", "vdd", "vdd", devices.bias_p) -}}
{{ device("XM15", "vcn", "vcn", "vss", "vss", devices.cascode_bias_n) -}}
{{ device("XM16", "vcp", "ibias", "vss", "vss", devices.bias_n) -}}
{{ device("XM17", "vcp", "vcp", "vdd", "vdd", devices.cascode_bias_p) -}}
.ends {{ name }}
