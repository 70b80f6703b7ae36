ota gm with its ladder at code 33, 1 kHz to 300 kHz
* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 0
VQ vq 0 0

* INPUTS AND OUTPUT
* A 1 V differential AC input, out held at vcm by VOUT, so i(VOUT) is Gm
VINP inp vcm dc 0 ac 0.5
VINN inn vcm dc 0 ac 0.5 180
VOUT out vcm 0
XDUT inp inn vcm setf sets out wake ibias vq vdd 0 ota
XLADDER vcm setf sets gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 0 rset_ladder

* SELECTS
* code 33 (group 4, select 1), as in biquad_ac
VGL0 gl0 0 0
VGL1 gl1 0 1.1
VGL2 gl2 0 0
VGL3 gl3 0 0
VGL4 gl4 0 0
VGL5 gl5 0 0
VGL6 gl6 0 0
VGL7 gl7 0 0
VGH0 gh0 0 0
VGH1 gh1 0 0
VGH2 gh2 0 0
VGH3 gh3 0 0
VGH4 gh4 0 1.1
VGH5 gh5 0 0
VGH6 gh6 0 0
VGH7 gh7 0 0

* OPTIONS
* as in biquad_ac
.options abstol=1e-16 gmin=1e-15 itl1=20000 rshunt=1e15
.nodeset v(ibias)=0.35 v(setf)=0.4 v(sets)=0.4
.nodeset v(xdut.qfg1)=0.2 v(xdut.qfg2)=0.2 v(xdut.qfg3)=0.2 v(xdut.qfg4)=0.2
.nodeset v(xdut.error)=0.3 v(xdut.diode)=0.3 v(xdut.tail1)=0.6 v(xdut.tail2)=0.6 v(xdut.pbias)=0.4
.nodeset v(xdut.vcn)=0.5 v(xdut.vcp)=0.15 v(xdut.miller)=0.3 v(xdut.sink9)=0.18 v(xdut.sink10)=0.2
.nodeset v(xdut.source11)=0.62 v(xdut.source12)=0.62 v(xdut.xn1.na)=0.05 v(xdut.xn1.nb)=0.05
.nodeset v(xladder.fg0)=0.4 v(xladder.fg1)=0.4 v(xladder.fg2)=0.4 v(xladder.fg3)=0.4 v(xladder.fg4)=0.4 v(xladder.fg5)=0.4 v(xladder.fg6)=0.4 v(xladder.fg7)=0.4
.nodeset v(xladder.sg0)=0.4 v(xladder.sg1)=0.4 v(xladder.sg2)=0.4 v(xladder.sg3)=0.4 v(xladder.sg4)=0.4 v(xladder.sg5)=0.4 v(xladder.sg6)=0.4 v(xladder.sg7)=0.4
.nodeset v(xladder.t0)=0.4 v(xladder.t1)=0.4 v(xladder.t2)=0.4 v(xladder.t3)=0.4 v(xladder.t4)=0.4 v(xladder.t5)=0.4 v(xladder.t6)=0.4 v(xladder.t7)=0.4
.nodeset v(xladder.t8)=0.4 v(xladder.t9)=0.4 v(xladder.t10)=0.4 v(xladder.t11)=0.4 v(xladder.t12)=0.4 v(xladder.t13)=0.4 v(xladder.t14)=0.4 v(xladder.t15)=0.4
.nodeset v(xladder.t16)=0.4 v(xladder.t17)=0.4 v(xladder.t18)=0.4 v(xladder.t19)=0.4 v(xladder.t20)=0.4 v(xladder.t21)=0.4 v(xladder.t22)=0.4 v(xladder.t23)=0.4
.nodeset v(xladder.t24)=0.4 v(xladder.t25)=0.4 v(xladder.t26)=0.4 v(xladder.t27)=0.4 v(xladder.t28)=0.4 v(xladder.t29)=0.4 v(xladder.t30)=0.4 v(xladder.t31)=0.4
.nodeset v(xladder.t32)=0.4 v(xladder.t33)=0.4 v(xladder.t34)=0.4 v(xladder.t35)=0.4 v(xladder.t36)=0.4 v(xladder.t37)=0.4 v(xladder.t38)=0.4 v(xladder.t39)=0.4
.nodeset v(xladder.t40)=0.4 v(xladder.t41)=0.4 v(xladder.t42)=0.4 v(xladder.t43)=0.4 v(xladder.t44)=0.4 v(xladder.t45)=0.4 v(xladder.t46)=0.4 v(xladder.t47)=0.4
.nodeset v(xladder.t48)=0.4 v(xladder.t49)=0.4 v(xladder.t50)=0.4 v(xladder.t51)=0.4 v(xladder.t52)=0.4 v(xladder.t53)=0.4 v(xladder.t54)=0.4 v(xladder.t55)=0.4
.nodeset v(xladder.t56)=0.4 v(xladder.t57)=0.4 v(xladder.t58)=0.4 v(xladder.t59)=0.4 v(xladder.t60)=0.4 v(xladder.t61)=0.4 v(xladder.t62)=0.4 v(xladder.t63)=0.4
.control
set num_threads=1
op
let tail1_vsd = v(vdd) - v(xdut.tail1)
let tail2_vsd = v(vdd) - v(xdut.tail2)
wrdata tails.txt tail1_vsd tail2_vsd
ac dec 50 1k 300k
let gm = i(VOUT)
wrdata gm.txt gm
ac lin 1 30k 30k
let gm_30k_us = 1e6*mag(i(VOUT))
let lead_30k_mrad = 1000*ph(i(VOUT))
echo "gm_30k_us = $&gm_30k_us"
echo "lead_30k_mrad = $&lead_30k_mrad"

* INPUT AND OUTPUT CAPACITANCE AT 30 KHZ
* inp alone, then out alone, carries the AC; the current into the ota gives the node's capacitance
alter @VINN[acmag] = 0
alter @VINP[acmag] = 1
ac lin 1 30k 30k
let cin_ff = 1e15*imag(-i(VINP))/(2*pi*30e3)
echo "cin_ff = $&cin_ff"
alter @VINP[acmag] = 0
alter @VOUT[acmag] = 1
ac lin 1 30k 30k
let cout_ff = 1e15*imag(-i(VOUT))/(2*pi*30e3)
let gout_ns = 1e9*real(-i(VOUT))
echo "cout_ff = $&cout_ff"
echo "gout_ns = $&gout_ns"
.endc
.end
