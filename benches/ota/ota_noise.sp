ota input-referred noise from 100 Hz to 100 kHz
* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 0
VQ vq 0 0

* INPUTS, RSET AND OUTPUT
* inn rests at vcm and inp carries the input. out is held at vcm by VOUT and HSENSE turns its current into
* a voltage, 1 V per A, for .noise. The bench Rset of 160 kohm is noisy, as the ladder will be.
VINP inp vcm dc 0 ac 1
VINN inn vcm 0
VREF ref vcm 0
RSET setf ref 160k
VOUT out vcm 0
HSENSE sense 0 VOUT 1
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
noise v(sense) VINP dec 20 100 100k
setplot noise2
let vn = inoise_total*1e6
echo "vn_in_uvrms = $&vn"
setplot noise1
let at1k = inoise_spectrum[20]*1e9
echo "vn_1k_nv_rthz = $&at1k"
.endc
.end
