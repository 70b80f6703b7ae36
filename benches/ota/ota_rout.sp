ota output resistance at 1 kHz
* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 0
VQ vq 0 0

* INPUTS, RSET AND OUTPUT
* inputs rest at vcm, out is driven about vcm and the current it takes gives Rout
VINP inp vcm 0
VINN inn vcm 0
VREF ref vcm 0
RSET setf ref 160k
VOUT out vcm dc 0 ac 1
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
op
ac lin 1 1k 1k
let rout = 1e-6/mag(i(VOUT))
echo "rout_1k_mohm = $&rout"
.endc
.end
