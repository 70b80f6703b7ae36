ota set-loop kick: 1 mV step on inp from the operating point, ladder at code 63
* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 0
VQ vq 0 0

* INPUTS AND OUTPUT
VINP inp vcm dc 0 pwl(0 0 1u 0 1.001u 1m)
VINN inn vcm 0
VREF ref vcm 0
VOUT out vcm 0
XDUT inp inn ref setf sets out wake ibias vq vdd 0 ota

* RSET
* The slave ladder at code 63 (group 7, select 7), the largest Rset and the least phase margin of ota_loop, closed at
* the select pump's level.
XLADDER ref setf lsets gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 0 rset_ladder
VGL0 gl0 0 0
VGL1 gl1 0 0
VGL2 gl2 0 0
VGL3 gl3 0 0
VGL4 gl4 0 0
VGL5 gl5 0 0
VGL6 gl6 0 0
VGL7 gl7 0 1.1
VGH0 gh0 0 0
VGH1 gh1 0 0
VGH2 gh2 0 0
VGH3 gh3 0 0
VGH4 gh4 0 0
VGH5 gh5 0 0
VGH6 gh6 0 0
VGH7 gh7 0 1.1
RSENSE lsets sets 1m

* OPTIONS
* Newton needs more than the default iterations and a start near the QFG balance when cold, where the sinks carry
* well under a pA; itl1 is that of ota_loop, where 1000 stopped the direct Newton short of the settled QFG state
* on the extracted ota at ss_cold. The open ladder buses and taps float on pA, so they start at vcm too. abstol is 1e-14, not the
* 1e-16 of the DC decks: at 1e-16 the transient stops with "timestep too small" on the near-zero branch currents of
* VREF and VOUT, and 1e-14 A moves a QFG node (144 fF) by about 1.4 uV over the whole run. The extracted ladder
* holds nets that only capacitors reach, so every node gets 1e15 ohm to ground (rshunt), 0.2 fA at a QFG node.
.options abstol=1e-14 gmin=1e-15 itl1=20000 rshunt=1e15
.nodeset v(xdut.qfg1)=0.2 v(xdut.qfg2)=0.2 v(xdut.qfg3)=0.2 v(xdut.qfg4)=0.2
* Nodesets inside the ota are constants, because ngspice refuses a brace value on a node that the netlist lacks
.nodeset v(setf)={vdd/2} v(xdut.error)=0.3 v(xdut.diode)=0.3 v(xdut.tail1)=0.6 v(xdut.tail2)=0.6
.nodeset v(ibias)=0.35 v(xdut.pbias)=0.4 v(xdut.vcn)=0.5 v(xdut.vcp)=0.15
.nodeset v(xdut.miller)=0.3 v(xdut.sink9)=0.18 v(xdut.sink10)=0.2 v(xdut.source11)=0.62
.nodeset v(xdut.source12)=0.62 v(xdut.xn1.na)=0.05 v(xdut.xn1.nb)=0.05
* the extracted netlist names the mirror's inner nodes xn1_na and xn1_nb; ngspice skips a nodeset on a missing node
.nodeset v(xdut.xn1_na)=0.05 v(xdut.xn1_nb)=0.05
.nodeset v(lsets)={vdd/2} v(xladder.fg0)={vdd/2} v(xladder.fg1)={vdd/2} v(xladder.fg2)={vdd/2} v(xladder.fg3)={vdd/2}
.nodeset v(xladder.fg4)={vdd/2} v(xladder.fg5)={vdd/2} v(xladder.fg6)={vdd/2} v(xladder.fg7)={vdd/2}
.nodeset v(xladder.sg0)={vdd/2} v(xladder.sg1)={vdd/2} v(xladder.sg2)={vdd/2} v(xladder.sg3)={vdd/2}
.nodeset v(xladder.sg4)={vdd/2} v(xladder.sg5)={vdd/2} v(xladder.sg6)={vdd/2} v(xladder.sg7)={vdd/2}
.nodeset v(xladder.t0)={vdd/2} v(xladder.t1)={vdd/2} v(xladder.t2)={vdd/2} v(xladder.t3)={vdd/2} v(xladder.t4)={vdd/2} v(xladder.t5)={vdd/2}
.nodeset v(xladder.t6)={vdd/2} v(xladder.t7)={vdd/2} v(xladder.t8)={vdd/2} v(xladder.t9)={vdd/2} v(xladder.t10)={vdd/2} v(xladder.t11)={vdd/2}
.nodeset v(xladder.t12)={vdd/2} v(xladder.t13)={vdd/2} v(xladder.t14)={vdd/2} v(xladder.t15)={vdd/2} v(xladder.t16)={vdd/2} v(xladder.t17)={vdd/2}
.nodeset v(xladder.t18)={vdd/2} v(xladder.t19)={vdd/2} v(xladder.t20)={vdd/2} v(xladder.t21)={vdd/2} v(xladder.t22)={vdd/2} v(xladder.t23)={vdd/2}
.nodeset v(xladder.t24)={vdd/2} v(xladder.t25)={vdd/2} v(xladder.t26)={vdd/2} v(xladder.t27)={vdd/2} v(xladder.t28)={vdd/2} v(xladder.t29)={vdd/2}
.nodeset v(xladder.t30)={vdd/2} v(xladder.t31)={vdd/2} v(xladder.t32)={vdd/2} v(xladder.t33)={vdd/2} v(xladder.t34)={vdd/2} v(xladder.t35)={vdd/2}
.nodeset v(xladder.t36)={vdd/2} v(xladder.t37)={vdd/2} v(xladder.t38)={vdd/2} v(xladder.t39)={vdd/2} v(xladder.t40)={vdd/2} v(xladder.t41)={vdd/2}
.nodeset v(xladder.t42)={vdd/2} v(xladder.t43)={vdd/2} v(xladder.t44)={vdd/2} v(xladder.t45)={vdd/2} v(xladder.t46)={vdd/2} v(xladder.t47)={vdd/2}
.nodeset v(xladder.t48)={vdd/2} v(xladder.t49)={vdd/2} v(xladder.t50)={vdd/2} v(xladder.t51)={vdd/2} v(xladder.t52)={vdd/2} v(xladder.t53)={vdd/2}
.nodeset v(xladder.t54)={vdd/2} v(xladder.t55)={vdd/2} v(xladder.t56)={vdd/2} v(xladder.t57)={vdd/2} v(xladder.t58)={vdd/2} v(xladder.t59)={vdd/2}
.nodeset v(xladder.t60)={vdd/2} v(xladder.t61)={vdd/2} v(xladder.t62)={vdd/2} v(xladder.t63)={vdd/2}
.control
set num_threads=1
* The unity-gain frequency of ota_loop is at most 7 MHz, so a 2 ns step resolves its period 70 times over.
tran 0.5n 21u 0 2n
meas tran before avg v(setf) from=0.5u to=1u
meas tran final avg v(setf) from=20u to=21u
let step_uv = (final - before)*1e6
echo "step_uv = $&step_uv"
meas tran ring_pp pp v(setf) from=16u to=21u
let ring_pp_uv = ring_pp*1e6
echo "ring_pp_uv = $&ring_pp_uv"

* SETTLING TO 1% OF THE STEP
* The last time outside 10 uV of the final level; a run that never settles gives the end of the run.
let outside = time*(abs(v(setf) - final) gt 1e-5)
let settle_us = (vecmax(outside) - 1e-6)*1e6
echo "settle_us = $&settle_us"
.endc
.end
