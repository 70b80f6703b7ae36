* {{ name }}: BD-QFG transconductor, two input pairs into one error node, set and out branches driven from it
.subckt {{ name }} {{ ports | join(" ") }}
* M5 to M17 are the drawn device cells, each with its two dummies, as the layout places them
* INPUT PAIRS
* M1 (sets) and M4 (inn) drain into the diode side of the load, M2 (inp) and M3 (ref) into the error node
XP1 tail1 diode error qfg1 qfg2 sets inp vss pair_cc
XP2 tail2 error diode qfg3 qfg4 ref inn vss pair_cc
XM5 tail1 pbias vdd vdd ota_tail
XM6 tail2 pbias vdd vdd ota_tail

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
XM9 sink9 error vss vss ota_sink
XM9C setf vcn sink9 vss ota_set_cascode
XM10 sink10 error vss vss ota_sink
XM10C out vcn sink10 vss ota_sink_cascode
XM11 source11 pbias vdd vdd ota_source
XM11C setf vcp source11 vdd ota_source_cascode
XM12 source12 pbias vdd vdd ota_source
XM12C out vcp source12 vdd ota_source_cascode

* BIAS
XM13 ibias ibias vss vss ota_bias_n
XM7 pbias ibias vss vss ota_bias_n
XM8 pbias pbias vdd vdd ota_bias_p
XM14 vcn pbias vdd vdd ota_bias_p
XM15 vcn vcn vss vss ota_cascode_bias_n
XM16 vcp ibias vss vss ota_bias_n
XM17 vcp vcp vdd vdd ota_cascode_bias_p
.ends {{ name }}
