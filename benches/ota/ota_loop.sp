ota set-loop gain at the setf to sets break
* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 0
VQ vq 0 0

* INPUTS AND OUTPUT
VINP inp vcm 0
VINN inn vcm 0
VREF ref vcm 0
VOUT out vcm 0
XDUT inp inn ref setf sets out wake ibias vq vdd 0 ota

* RSET
* The slave ladder closes the loop through its force and sense paths at the code that the selects give. For the
* bench resistor every select opens, RBENCH takes 80 kohm and RTIE joins setf to the sense side.
XLADDER ref setf lsets gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 0 rset_ladder
VGL0 gl0 0 0
VGL1 gl1 0 0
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
VGH4 gh4 0 0
VGH5 gh5 0 0
VGH6 gh6 0 0
VGH7 gh7 0 0
RBENCH setf ref 1e12
RTIE setf lsets 1e12

* LOOP BREAK
* Double injection between the ladder's sense output (lsets) and the ota's sets input: VZ in series, IZ into sets.
VZ sets lsets dc 0 ac 1
IZ 0 sets dc 0 ac 0

* OPTIONS
* Newton needs more than the default iterations and a start near the QFG balance when cold, where the sinks carry well
* under a pA. On the extracted ota at ss_cold with the ladder at code 0, the direct Newton took 1494 iterations to the
* settled QFG state (the schematic ota_dc needs more than 5000); with itl1=1000 it stopped short, and the gmin
* stepping, source stepping and transient op that ngspice then tries ended in the squeezed state. The open ladder
* buses and taps float on pA, so they start at vcm too. Newton can still land in the squeezed QFG state (tails near
* 0.05 V) with a loop gain that looks normal, and which nodes carry a nodeset decides it, so the branch and mirror
* nodes start near their levels too, so each case writes its tail VSD and the post refuses a case under the headroom
* floor. The extracted ladder holds nets that only capacitors reach, which leave Newton without a DC path there, so
* every node gets 1e15 ohm to ground (rshunt), 0.2 fA at a QFG node.
.options abstol=1e-16 gmin=1e-15 itl1=20000 rshunt=1e15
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
* closed select level, from the select pump
let select_high = 1.1

* BENCH RESISTOR 80 KOHM
alter RBENCH = 80k
alter RTIE = 1
op
let tail1_vsd = v(vdd) - v(xdut.tail1)
let tail2_vsd = v(vdd) - v(xdut.tail2)
wrdata tails_r80k.txt tail1_vsd tail2_vsd
ac dec 100 1k 1g
let tv = -v(lsets)/v(sets)
alter @VZ[acmag] = 0
alter @IZ[acmag] = 1
ac dec 100 1k 1g
let ti = i(VZ)/(1 - i(VZ))
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop_r80k.txt tloop
alter @VZ[acmag] = 1
alter @IZ[acmag] = 0

* LADDER AT CODE 0 (GROUP 0, SELECT 0)
alter RBENCH = 1e12
alter RTIE = 1e12
alter VGL0 = $&select_high
alter VGH0 = $&select_high
op
let tail1_vsd = v(vdd) - v(xdut.tail1)
let tail2_vsd = v(vdd) - v(xdut.tail2)
wrdata tails_code0.txt tail1_vsd tail2_vsd
ac dec 100 1k 1g
let tv = -v(lsets)/v(sets)
alter @VZ[acmag] = 0
alter @IZ[acmag] = 1
ac dec 100 1k 1g
let ti = i(VZ)/(1 - i(VZ))
let tloop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata loop_code0.txt tloop
alter @VZ[acmag] = 1
alter @IZ[acmag] = 0

* LADDER AT CODE 63 (GROUP 7, SELECT 7), THE LARGEST RSET AT EVERY CORNER
alter VGL0 = 0
alter VGH0 = 0
alter VGL7 = $&select_high
alter VGH7 = $&select_high
op
let tail1_vsd = v(vdd) - v(xdut.tail1)
let tail2_vsd = v(vdd) - v(xdut.tail2)
wrdata tails_code63.txt tail1_vsd tail2_vsd
ac dec 100 1k 1g
let tv = -v(lsets)/v(sets)
alter @VZ[acmag] = 0
alter @IZ[acmag] = 1
ac dec 100 1k 1g
let ti = i(VZ)/(1 - i(VZ))
let tloop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
wrdata loop_code63.txt tloop
.endc
.end
