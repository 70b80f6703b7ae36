ota self-transconductance at 1 kHz
* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 0
VQ vq 0 0

* INPUTS, SET NODE AND OUTPUT
* sets follows setf only at DC, through RHOLD, and CHOLD holds it at ref for the signal, as ref holds M3.
* setf keeps its 160 kohm to ref, out is held at vcm by VOUT.
VINP inp vcm dc 0 ac 0.5
VINN inn vcm dc 0 ac 0.5 180
VREF ref vcm 0
RSET setf ref 160k
RHOLD setf sets 1g
CHOLD sets ref 1
VOUT out vcm 0
XDUT inp inn ref setf sets out wake ibias vq vdd 0 ota

* OPTIONS
* Newton needs more than the default iterations and a start near the QFG balance when cold, where the
* sinks carry well under a pA. The schematic ota_dc at ss_cold took more than 5000 direct Newton iterations to the
* settled QFG state; when the direct Newton stops short, ngspice's gmin stepping, source stepping and transient op
* end in the squeezed state.
.options abstol=1e-16 gmin=1e-15 itl1=20000
.nodeset v(xdut.qfg1)=0.2 v(xdut.qfg2)=0.2 v(xdut.qfg3)=0.2 v(xdut.qfg4)=0.2
* Nodesets inside the ota are constants, because ngspice refuses a brace value on a node that the netlist lacks
.nodeset v(setf)={vdd/2} v(xdut.error)=0.3 v(xdut.diode)=0.3 v(xdut.tail1)=0.6 v(xdut.tail2)=0.6
.nodeset v(ibias)=0.35 v(xdut.pbias)=0.4 v(xdut.vcn)=0.5 v(xdut.vcp)=0.15
.control
set num_threads=1
op
* OUTPUT CASCODES FOR EQ. 8
echo "m10_gds_s = $&@n.xdut.xm10.xm.nsg13_lv_nmos[gds]"
echo "m10c_gds_s = $&@n.xdut.xm10c.xm.nsg13_lv_nmos[gds]"
echo "m10c_gm_s = $&@n.xdut.xm10c.xm.nsg13_lv_nmos[gm]"
echo "m10c_gmb_s = $&@n.xdut.xm10c.xm.nsg13_lv_nmos[gmb]"
echo "m12_gds_s = $&@n.xdut.xm12.xm.nsg13_lv_pmos[gds]"
echo "m12c_gds_s = $&@n.xdut.xm12c.xm.nsg13_lv_pmos[gds]"
echo "m12c_gm_s = $&@n.xdut.xm12c.xm.nsg13_lv_pmos[gm]"
echo "m12c_gmb_s = $&@n.xdut.xm12c.xm.nsg13_lv_pmos[gmb]"
* SET-BRANCH CASCODES, WHOSE OUTPUT RESISTANCE SHUNTS RSET
echo "m9_gm_s = $&@n.xdut.xm9.xm.nsg13_lv_nmos[gm]"
echo "m10_gm_s = $&@n.xdut.xm10.xm.nsg13_lv_nmos[gm]"
echo "m9_gds_s = $&@n.xdut.xm9.xm.nsg13_lv_nmos[gds]"
echo "m9c_gds_s = $&@n.xdut.xm9c.xm.nsg13_lv_nmos[gds]"
echo "m9c_gm_s = $&@n.xdut.xm9c.xm.nsg13_lv_nmos[gm]"
echo "m9c_gmb_s = $&@n.xdut.xm9c.xm.nsg13_lv_nmos[gmb]"
echo "m11_gds_s = $&@n.xdut.xm11.xm.nsg13_lv_pmos[gds]"
echo "m11c_gds_s = $&@n.xdut.xm11c.xm.nsg13_lv_pmos[gds]"
echo "m11c_gm_s = $&@n.xdut.xm11c.xm.nsg13_lv_pmos[gm]"
echo "m11c_gmb_s = $&@n.xdut.xm11c.xm.nsg13_lv_pmos[gmb]"
ac lin 1 1k 1k
let gm = mag(i(VOUT))*1e6
echo "gm_self_us = $&gm"
.endc
.end
