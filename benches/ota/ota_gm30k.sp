ota gm times rset, magnitude and phase at 30 kHz
* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 0
VQ vq 0 0

* INPUTS, RSET AND OUTPUT
* A 1 V differential AC input, out held at vcm by VOUT, Rset from setf and sets (tied) to ref. An ideal Gm of 1/Rset
* gives i(VOUT) = 1/Rset at 0 rad, so the phase printed is the excess phase (positive is a lead).
VINP inp vcm dc 0 ac 0.5
VINN inn vcm dc 0 ac 0.5 180
VREF ref vcm 0
RSET setf ref 160k
VOUT out vcm 0
XDUT inp inn ref setf setf out wake ibias vq vdd 0 ota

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

* RSET 160 KOHM
op
ac lin 30 1k 30k
let g = i(VOUT)*160e3
let gm_rset_1k_160k = mag(g[0])
let phase_1k_160k_mrad = 1000*ph(g[0])
let gm_rset_30k_160k = mag(g[29])
let phase_30k_160k_mrad = 1000*ph(g[29])
echo "gm_rset_1k_160k = $&gm_rset_1k_160k"
echo "phase_1k_160k_mrad = $&phase_1k_160k_mrad"
echo "gm_rset_30k_160k = $&gm_rset_30k_160k"
echo "phase_30k_160k_mrad = $&phase_30k_160k_mrad"

* RSET 320 KOHM
alter RSET = 320k
op
ac lin 30 1k 30k
let g = i(VOUT)*320e3
let gm_rset_1k_320k = mag(g[0])
let phase_1k_320k_mrad = 1000*ph(g[0])
let gm_rset_30k_320k = mag(g[29])
let phase_30k_320k_mrad = 1000*ph(g[29])
echo "gm_rset_1k_320k = $&gm_rset_1k_320k"
echo "phase_1k_320k_mrad = $&phase_1k_320k_mrad"
echo "gm_rset_30k_320k = $&gm_rset_30k_320k"
echo "phase_30k_320k_mrad = $&phase_30k_320k_mrad"
.endc
.end
