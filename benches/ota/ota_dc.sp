ota dc operating point
* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 0
VQ vq 0 0

* INPUTS, RSET AND OUTPUT
VINP inp vcm 0
VINN inn vcm 0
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
op
let idd = -i(VDD)*1e6
echo "idd_ua = $&idd"
let qfg1 = v(xdut.qfg1)
let qfg2 = v(xdut.qfg2)
let qfg3 = v(xdut.qfg3)
let qfg4 = v(xdut.qfg4)
echo "qfg1_v = $&qfg1"
echo "qfg2_v = $&qfg2"
echo "qfg3_v = $&qfg3"
echo "qfg4_v = $&qfg4"
let tail1 = v(vdd) - v(xdut.tail1)
let tail2 = v(vdd) - v(xdut.tail2)
echo "tail1_vsd_v = $&tail1"
echo "tail2_vsd_v = $&tail2"
let error = v(xdut.error)
let diode = v(xdut.diode)
let setf = v(setf)
let vcn = v(xdut.vcn)
let vcp = v(xdut.vcp)
let pbias = v(xdut.pbias)
echo "error_v = $&error"
echo "diode_v = $&diode"
echo "setf_v = $&setf"
echo "vcn_v = $&vcn"
echo "vcp_v = $&vcp"
echo "pbias_v = $&pbias"
let iout = i(VOUT)*1e9
echo "out_offset_na = $&iout"
let sink9 = v(xdut.sink9)
let sink10 = v(xdut.sink10)
let source11 = v(vdd) - v(xdut.source11)
let source12 = v(vdd) - v(xdut.source12)
echo "sink9_v = $&sink9"
echo "sink10_v = $&sink10"
echo "source11_vsd_v = $&source11"
echo "source12_vsd_v = $&source12"
.endc
.end
