biquad low-pass distortion, 100 mVpp at 1 kHz on lp, from the wake-low balance
* SUPPLY AND BIAS
* ibias feeds the bias diodes of both transconductors, 1 uA each
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 2u
* Wake stays low, so the transient starts from the DC balance of every QFG node, the state that lp_thd's wake
* pulse drifts towards over tens of ms. Outside CI: at ss_cold the direct Newton may not find it.
VWAKE wake 0 0
VQ vq 0 0

* INPUTS
* The sine starts at 0 from the operating point. bp and hp rest at vcm.
VLP lp vcm dc 0 sin(0 50m 1k)
VBP bp vcm 0
VHP hp vcm 0
XDUT lp bp hp out v1 vcm gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 wake vq ibias vdd 0 biquad

* SELECTS
* code 33, as in biquad_ac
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
* Nodesets and itl1 as in biquad_ac, abstol as in lp_thd
.options abstol=1e-13 gmin=1e-15 itl1=20000 rshunt=1e15
.nodeset v(out)=0.4 v(v1)=0.4 v(ibias)=0.35 v(xdut.setf1)=0.4 v(xdut.sets1)=0.4 v(xdut.setf2)=0.4 v(xdut.sets2)=0.4
.nodeset v(xdut.xg1.qfg1)=0.2 v(xdut.xg1.qfg2)=0.2 v(xdut.xg1.qfg3)=0.2 v(xdut.xg1.qfg4)=0.2
.nodeset v(xdut.xg1.error)=0.3 v(xdut.xg1.diode)=0.3 v(xdut.xg1.tail1)=0.6 v(xdut.xg1.tail2)=0.6 v(xdut.xg1.pbias)=0.4
.nodeset v(xdut.xg1.vcn)=0.5 v(xdut.xg1.vcp)=0.15 v(xdut.xg1.miller)=0.3 v(xdut.xg1.sink9)=0.18 v(xdut.xg1.sink10)=0.2
.nodeset v(xdut.xg1.source11)=0.62 v(xdut.xg1.source12)=0.62 v(xdut.xg1.xn1.na)=0.05 v(xdut.xg1.xn1.nb)=0.05
.nodeset v(xdut.xg2.qfg1)=0.2 v(xdut.xg2.qfg2)=0.2 v(xdut.xg2.qfg3)=0.2 v(xdut.xg2.qfg4)=0.2
.nodeset v(xdut.xg2.error)=0.3 v(xdut.xg2.diode)=0.3 v(xdut.xg2.tail1)=0.6 v(xdut.xg2.tail2)=0.6 v(xdut.xg2.pbias)=0.4
.nodeset v(xdut.xg2.vcn)=0.5 v(xdut.xg2.vcp)=0.15 v(xdut.xg2.miller)=0.3 v(xdut.xg2.sink9)=0.18 v(xdut.xg2.sink10)=0.2
.nodeset v(xdut.xg2.source11)=0.62 v(xdut.xg2.source12)=0.62 v(xdut.xg2.xn1.na)=0.05 v(xdut.xg2.xn1.nb)=0.05
.nodeset v(xdut.xr1.fg0)=0.4 v(xdut.xr1.fg1)=0.4 v(xdut.xr1.fg2)=0.4 v(xdut.xr1.fg3)=0.4 v(xdut.xr1.fg4)=0.4 v(xdut.xr1.fg5)=0.4 v(xdut.xr1.fg6)=0.4 v(xdut.xr1.fg7)=0.4
.nodeset v(xdut.xr1.sg0)=0.4 v(xdut.xr1.sg1)=0.4 v(xdut.xr1.sg2)=0.4 v(xdut.xr1.sg3)=0.4 v(xdut.xr1.sg4)=0.4 v(xdut.xr1.sg5)=0.4 v(xdut.xr1.sg6)=0.4 v(xdut.xr1.sg7)=0.4
.nodeset v(xdut.xr1.t0)=0.4 v(xdut.xr1.t1)=0.4 v(xdut.xr1.t2)=0.4 v(xdut.xr1.t3)=0.4 v(xdut.xr1.t4)=0.4 v(xdut.xr1.t5)=0.4 v(xdut.xr1.t6)=0.4 v(xdut.xr1.t7)=0.4
.nodeset v(xdut.xr1.t8)=0.4 v(xdut.xr1.t9)=0.4 v(xdut.xr1.t10)=0.4 v(xdut.xr1.t11)=0.4 v(xdut.xr1.t12)=0.4 v(xdut.xr1.t13)=0.4 v(xdut.xr1.t14)=0.4 v(xdut.xr1.t15)=0.4
.nodeset v(xdut.xr1.t16)=0.4 v(xdut.xr1.t17)=0.4 v(xdut.xr1.t18)=0.4 v(xdut.xr1.t19)=0.4 v(xdut.xr1.t20)=0.4 v(xdut.xr1.t21)=0.4 v(xdut.xr1.t22)=0.4 v(xdut.xr1.t23)=0.4
.nodeset v(xdut.xr1.t24)=0.4 v(xdut.xr1.t25)=0.4 v(xdut.xr1.t26)=0.4 v(xdut.xr1.t27)=0.4 v(xdut.xr1.t28)=0.4 v(xdut.xr1.t29)=0.4 v(xdut.xr1.t30)=0.4 v(xdut.xr1.t31)=0.4
.nodeset v(xdut.xr1.t32)=0.4 v(xdut.xr1.t33)=0.4 v(xdut.xr1.t34)=0.4 v(xdut.xr1.t35)=0.4 v(xdut.xr1.t36)=0.4 v(xdut.xr1.t37)=0.4 v(xdut.xr1.t38)=0.4 v(xdut.xr1.t39)=0.4
.nodeset v(xdut.xr1.t40)=0.4 v(xdut.xr1.t41)=0.4 v(xdut.xr1.t42)=0.4 v(xdut.xr1.t43)=0.4 v(xdut.xr1.t44)=0.4 v(xdut.xr1.t45)=0.4 v(xdut.xr1.t46)=0.4 v(xdut.xr1.t47)=0.4
.nodeset v(xdut.xr1.t48)=0.4 v(xdut.xr1.t49)=0.4 v(xdut.xr1.t50)=0.4 v(xdut.xr1.t51)=0.4 v(xdut.xr1.t52)=0.4 v(xdut.xr1.t53)=0.4 v(xdut.xr1.t54)=0.4 v(xdut.xr1.t55)=0.4
.nodeset v(xdut.xr1.t56)=0.4 v(xdut.xr1.t57)=0.4 v(xdut.xr1.t58)=0.4 v(xdut.xr1.t59)=0.4 v(xdut.xr1.t60)=0.4 v(xdut.xr1.t61)=0.4 v(xdut.xr1.t62)=0.4 v(xdut.xr1.t63)=0.4
.nodeset v(xdut.xr2.fg0)=0.4 v(xdut.xr2.fg1)=0.4 v(xdut.xr2.fg2)=0.4 v(xdut.xr2.fg3)=0.4 v(xdut.xr2.fg4)=0.4 v(xdut.xr2.fg5)=0.4 v(xdut.xr2.fg6)=0.4 v(xdut.xr2.fg7)=0.4
.nodeset v(xdut.xr2.sg0)=0.4 v(xdut.xr2.sg1)=0.4 v(xdut.xr2.sg2)=0.4 v(xdut.xr2.sg3)=0.4 v(xdut.xr2.sg4)=0.4 v(xdut.xr2.sg5)=0.4 v(xdut.xr2.sg6)=0.4 v(xdut.xr2.sg7)=0.4
.nodeset v(xdut.xr2.t0)=0.4 v(xdut.xr2.t1)=0.4 v(xdut.xr2.t2)=0.4 v(xdut.xr2.t3)=0.4 v(xdut.xr2.t4)=0.4 v(xdut.xr2.t5)=0.4 v(xdut.xr2.t6)=0.4 v(xdut.xr2.t7)=0.4
.nodeset v(xdut.xr2.t8)=0.4 v(xdut.xr2.t9)=0.4 v(xdut.xr2.t10)=0.4 v(xdut.xr2.t11)=0.4 v(xdut.xr2.t12)=0.4 v(xdut.xr2.t13)=0.4 v(xdut.xr2.t14)=0.4 v(xdut.xr2.t15)=0.4
.nodeset v(xdut.xr2.t16)=0.4 v(xdut.xr2.t17)=0.4 v(xdut.xr2.t18)=0.4 v(xdut.xr2.t19)=0.4 v(xdut.xr2.t20)=0.4 v(xdut.xr2.t21)=0.4 v(xdut.xr2.t22)=0.4 v(xdut.xr2.t23)=0.4
.nodeset v(xdut.xr2.t24)=0.4 v(xdut.xr2.t25)=0.4 v(xdut.xr2.t26)=0.4 v(xdut.xr2.t27)=0.4 v(xdut.xr2.t28)=0.4 v(xdut.xr2.t29)=0.4 v(xdut.xr2.t30)=0.4 v(xdut.xr2.t31)=0.4
.nodeset v(xdut.xr2.t32)=0.4 v(xdut.xr2.t33)=0.4 v(xdut.xr2.t34)=0.4 v(xdut.xr2.t35)=0.4 v(xdut.xr2.t36)=0.4 v(xdut.xr2.t37)=0.4 v(xdut.xr2.t38)=0.4 v(xdut.xr2.t39)=0.4
.nodeset v(xdut.xr2.t40)=0.4 v(xdut.xr2.t41)=0.4 v(xdut.xr2.t42)=0.4 v(xdut.xr2.t43)=0.4 v(xdut.xr2.t44)=0.4 v(xdut.xr2.t45)=0.4 v(xdut.xr2.t46)=0.4 v(xdut.xr2.t47)=0.4
.nodeset v(xdut.xr2.t48)=0.4 v(xdut.xr2.t49)=0.4 v(xdut.xr2.t50)=0.4 v(xdut.xr2.t51)=0.4 v(xdut.xr2.t52)=0.4 v(xdut.xr2.t53)=0.4 v(xdut.xr2.t54)=0.4 v(xdut.xr2.t55)=0.4
.nodeset v(xdut.xr2.t56)=0.4 v(xdut.xr2.t57)=0.4 v(xdut.xr2.t58)=0.4 v(xdut.xr2.t59)=0.4 v(xdut.xr2.t60)=0.4 v(xdut.xr2.t61)=0.4 v(xdut.xr2.t62)=0.4 v(xdut.xr2.t63)=0.4
.control
set num_threads=1

* TRANSIENT
* One period settles and the post judges the last four, on the 4 us grid that linearize gives. It also takes the
* least tail VSD over the run. fourier gives a second THD, from the last period alone, for the comparison test.
* The solver steps at up to 8 us, 125 points a period, and linearize interpolates the 4 us grid; against a 4 us
* step this halves the run and moves thd_pct by under 0.004 points.
tran 4u 5m 0 8u
let g1_tail1_vsd = v(vdd) - v(xdut.xg1.tail1)
let g1_tail2_vsd = v(vdd) - v(xdut.xg1.tail2)
let g2_tail1_vsd = v(vdd) - v(xdut.xg2.tail1)
let g2_tail2_vsd = v(vdd) - v(xdut.xg2.tail2)
wrdata tails.txt g1_tail1_vsd g1_tail2_vsd g2_tail1_vsd g2_tail2_vsd
set nfreqs = 10
fourier 1k v(out)
linearize v(out)
wrdata out_wave.txt v(out)
.endc
.end
