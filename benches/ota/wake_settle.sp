ota settling 1 ms after wake against its wake-low balance
* SUPPLY AND BIAS
* Asleep at t = 0: vcm and ibias at 0 and wake low. Wake rises at once and the bias ramps over 5 us; the gates are
* released at 60 us.
VDD vdd 0 {vdd}
VCM vcm 0 dc {vdd/2} pwl(0 0 5u {vdd/2})
IBIAS 0 ibias dc 1u pwl(0 0 5u 1u)
VWAKE wake 0 dc 0 pwl(0 0 100n {vdd} 60u {vdd} 61u 0)
* vq near the QFG balances, as a replica would give it. The balance and the transient share it, because the open
* wake switches still leak towards it.
VQ vq 0 0.2

* INPUTS, RSET AND OUTPUT
VINP inp vcm 0
VINN inn vcm 0
VREF ref vcm 0
RSET setf ref 265k
VOUT out vcm 0
XDUT inp inn ref setf setf out wake ibias vq vdd 0 ota

* OPTIONS
* itl1, abstol and the nodesets are those of ota_kick: the balance needs them when cold, and at an abstol of 1e-16
* the transient stalls on the near-zero currents of VREF and VOUT.
.options abstol=1e-14 gmin=1e-15 itl1=20000 rshunt=1e15 method=gear
.nodeset v(xdut.qfg1)=0.2 v(xdut.qfg2)=0.2 v(xdut.qfg3)=0.2 v(xdut.qfg4)=0.2
.nodeset v(setf)={vdd/2} v(xdut.error)=0.3 v(xdut.diode)=0.3 v(xdut.tail1)=0.6 v(xdut.tail2)=0.6
.nodeset v(ibias)=0.35 v(xdut.pbias)=0.4 v(xdut.vcn)=0.5 v(xdut.vcp)=0.15
.nodeset v(xdut.miller)=0.3 v(xdut.sink9)=0.18 v(xdut.sink10)=0.2 v(xdut.source11)=0.62
.nodeset v(xdut.source12)=0.62 v(xdut.xn1.na)=0.05 v(xdut.xn1.nb)=0.05
* the extracted netlist names the mirror's inner nodes xn1_na and xn1_nb; ngspice skips a nodeset on a missing node
.nodeset v(xdut.xn1_na)=0.05 v(xdut.xn1_nb)=0.05
.control
set num_threads=1

* BALANCE
* The DC solution with wake low, every gate where its sink carries its gate current
op
let balance_iout = i(VOUT)
let qfg1_balance_v = v(xdut.qfg1)
let qfg2_balance_v = v(xdut.qfg2)
let qfg3_balance_v = v(xdut.qfg3)
let qfg4_balance_v = v(xdut.qfg4)
let balance_pattern_mv = 1000*((qfg1_balance_v - qfg2_balance_v) + (qfg4_balance_v - qfg3_balance_v))
let tail_vsd_v = min(v(vdd) - v(xdut.tail1), v(vdd) - v(xdut.tail2))
let balance_offset_mv = 265k*1000*balance_iout
echo "qfg1_balance_v = $&qfg1_balance_v"
echo "qfg2_balance_v = $&qfg2_balance_v"
echo "qfg3_balance_v = $&qfg3_balance_v"
echo "qfg4_balance_v = $&qfg4_balance_v"
echo "balance_pattern_mv = $&balance_pattern_mv"
echo "tail_vsd_v = $&tail_vsd_v"
echo "balance_offset_mv = $&balance_offset_mv"
set balance_iout = $&balance_iout
set qfg1_balance = $&qfg1_balance_v
set qfg2_balance = $&qfg2_balance_v
set qfg3_balance = $&qfg3_balance_v
set qfg4_balance = $&qfg4_balance_v

* WAKE
tran 100n 1m 0 100n
meas tran iout_1m find i(VOUT) at=1m
meas tran qfg1_1m find v(xdut.qfg1) at=1m
meas tran qfg2_1m find v(xdut.qfg2) at=1m
meas tran qfg3_1m find v(xdut.qfg3) at=1m
meas tran qfg4_1m find v(xdut.qfg4) at=1m
let vsd1 = v(vdd) - v(xdut.tail1)
let vsd2 = v(vdd) - v(xdut.tail2)
meas tran tail1_1m find vsd1 at=1m
meas tran tail2_1m find vsd2 at=1m
let tail_vsd_1m_v = min(tail1_1m, tail2_1m)
echo "tail_vsd_1m_v = $&tail_vsd_1m_v"
let offset_mv = 265k*1000*(iout_1m - $balance_iout)
let pattern_1m_mv = 1000*((qfg1_1m - $qfg1_balance) - (qfg2_1m - $qfg2_balance) + (qfg4_1m - $qfg4_balance) - (qfg3_1m - $qfg3_balance))
echo "offset_mv = $&offset_mv"
echo "pattern_1m_mv = $&pattern_1m_mv"
.endc
.end
