ota gm times rset at 1 kHz, from a start-up transient
* SUPPLY AND BIAS
* The transient's operating point takes the values at t = 0: wake high, with vq at 0.2 V near the balance, as a
* replica would give, so the wake switches hold the QFG nodes there. Wake falls at 80 us, as it does after
* power-up, and the QFG nodes settle to their balance. A plain op takes the DC values, wake low and vq at VSS.
* The DC values and the AC inputs also serve a plain op and ac on this circuit.
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBIAS 0 ibias 1u
VWAKE wake 0 dc 0 pwl(0 {vdd} 80u {vdd} 81u 0)
VQ vq 0 dc 0 pwl(0 0.2 1 0.2)

* INPUTS, RSET AND OUTPUT
* out is held at vcm by VOUT, whose current is the output current. The 5 mV differential sine starts
* after 290 ms of settling and runs for ten periods.
VINP inp vcm dc 0 ac 0.5 sin(0 2.5m 1k 290m)
VINN inn vcm dc 0 ac 0.5 180 sin(0 -2.5m 1k 290m)
VREF ref vcm 0
RSET setf ref 160k
VOUT out vcm 0
XDUT inp inn ref setf setf out wake ibias vq vdd 0 ota

* OPTIONS
* The QFG nodes settle with time constants of tens of ms when cold, and no DC solver finds their balance
* in every mismatch sample; the transient does. It integrates with trap, which does not damp a ringing set loop
* as gear did. abstol is 1e-13. On the extracted ota at ss_cold and 0.6 V, 1e-14 took 13 Newton iterations a step
* and ran past 30 minutes. At tt 1e-13 gives Gm*Rset within 4e-4 of 1e-14 and the QFG levels within 5 uV.
* The maximum step is 40 us, 25 points a period of the sine, to keep CI within its hour; on the extracted ota it moves
* Gm*Rset by at most 0.0023 from a 20 us step at tt, ss_cold and ff_hot, 0.6 V included.
.options abstol=1e-13 gmin=1e-15 itl1=1000
.control
set num_threads=1
let start = 290e-3
let stop = 300e-3
let amplitude = 5e-3

* RSET 160 KOHM
tran 10u 300m 0 40u
let in_phase = i(VOUT)*sin(2*pi*1e3*(time-start))
let quadrature = i(VOUT)*cos(2*pi*1e3*(time-start))
meas tran out_sine_as integ in_phase from=$&start to=$&stop
meas tran out_cosine_as integ quadrature from=$&start to=$&stop
let gm = 2/(stop-start)*sqrt(out_sine_as^2+out_cosine_as^2)/amplitude*160e3
let phase = 180/pi*atan(out_cosine_as/out_sine_as)
echo "gm_rset_160k = $&gm"
echo "phase_160k_deg = $&phase"
meas tran qfg1_v avg v(xdut.qfg1) from=$&start to=$&stop
meas tran qfg2_v avg v(xdut.qfg2) from=$&start to=$&stop
meas tran qfg3_v avg v(xdut.qfg3) from=$&start to=$&stop
meas tran qfg4_v avg v(xdut.qfg4) from=$&start to=$&stop
let vsd1 = v(vdd)-v(xdut.tail1)
let vsd2 = v(vdd)-v(xdut.tail2)
meas tran tail1_vsd_v avg vsd1 from=$&start to=$&stop
meas tran tail2_vsd_v avg vsd2 from=$&start to=$&stop

* RSET 320 KOHM
alter RSET = 320k
tran 10u 300m 0 40u
let in_phase = i(VOUT)*sin(2*pi*1e3*(time-start))
let quadrature = i(VOUT)*cos(2*pi*1e3*(time-start))
meas tran out_sine_as integ in_phase from=$&start to=$&stop
meas tran out_cosine_as integ quadrature from=$&start to=$&stop
let gm = 2/(stop-start)*sqrt(out_sine_as^2+out_cosine_as^2)/amplitude*320e3
let phase = 180/pi*atan(out_cosine_as/out_sine_as)
echo "gm_rset_320k = $&gm"
echo "phase_320k_deg = $&phase"
.endc
.end
