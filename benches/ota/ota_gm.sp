ota gm times rset at 1 kHz
* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 0
VQ vq 0 0

* INPUTS, RSET AND OUTPUT
* out is held at vcm by VOUT, whose current is the output current
VINP inp vcm dc 0 ac 0.5
VINN inn vcm dc 0 ac 0.5 180
VREF ref vcm 0
RSET setf ref 160k
VOUT out vcm 0
XDUT inp inn ref setf setf out wake ibias vq vdd 0 ota

* OPTIONS
* Newton needs more than the default iterations and a start near the QFG balance when cold, where the
* sinks carry well under a pA.
.options abstol=1e-16 gmin=1e-15 itl1=1000
.nodeset v(xdut.qfg1)=0.2 v(xdut.qfg2)=0.2 v(xdut.qfg3)=0.2 v(xdut.qfg4)=0.2
.nodeset v(setf)={vdd/2} v(xdut.error)=0.4 v(xdut.diode)=0.4 v(xdut.tail1)={vdd-0.2} v(xdut.tail2)={vdd-0.2}
.nodeset v(ibias)=0.35 v(xdut.pbias)={vdd-0.4} v(xdut.vcn)=0.5 v(xdut.vcp)={vdd-0.65}
.control
set num_threads=1
op
ac lin 1 1k 1k
let gm = mag(i(VOUT))*160e3
let phase = 180/pi*ph(i(VOUT))
echo "gm_rset_160k = $&gm"
echo "phase_160k_deg = $&phase"
alter RSET = 320k
op
ac lin 1 1k 1k
let gm = mag(i(VOUT))*320e3
let phase = 180/pi*ph(i(VOUT))
echo "gm_rset_320k = $&gm"
echo "phase_320k_deg = $&phase"
.endc
.end
