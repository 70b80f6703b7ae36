sink_rectification: mean QFG shift of a BD-QFG input under drive, tt, 27 C, VDD 0.8 V
* MODELS
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.options abstol=1e-16 gmin=1e-15

* SUPPLY AND BIAS
VDD vdd 0 0.8
VD d 0 0.3
I1 vdd s 3u
VIN in 0 dc 0.4 sin(0.4 0 30k)

* INPUT DEVICE, CIN (0.1 PF) AND SINK
XM1 d qfg s in sg13_lv_pmos w=10u l=0.3u ng=1 m=1
XC1 qfg in cap_cmim w=8.11u l=8.11u
XM2 0 0 qfg vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1

* SINK COPY FOR THE SLOPE N VT
VT qt 0 0.17
XMT 0 0 qt vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1

.control
set num_threads=1
save v(qfg) i(VT)
let amp = 0.057
* UNDRIVEN, 30 KHZ AND 1 KHZ RUNS
foreach run 0 1 2
  if $run = 1
    alter @VIN[sin] = [ 0.4 $&amp 30k ]
  end
  if $run = 2
    alter @VIN[sin] = [ 0.4 $&amp 1k ]
  end
  tran 0.5u 15m 0 0.5u
  meas tran qmean avg v(qfg) from=13m to=15m
  meas tran qearly avg v(qfg) from=11m to=13m
  meas tran qmax max v(qfg) from=13m to=15m
  meas tran qmin min v(qfg) from=13m to=15m
  let drift = qmean - qearly
  let peak = (qmax - qmin)/2
  set m$run = $&qmean
  set d$run = $&drift
  set a$run = $&peak
  destroy all
end
let m0 = $m0
let m1 = $m1
let m2 = $m2
let a1 = $a1

* SINK SLOPE AT THE UNDRIVEN BALANCE
let vlo = m0 - 0.005
let vhi = m0 + 0.005
dc VT $&vlo $&vhi 0.01
let nvt = 0.01/ln(i(VT)[1]/i(VT)[0])

* HAND VALUE NVT LN I0(A/NVT) WITH THE 30 KHZ PEAK, FOR THE SINK SLOPE AND FOR 34 MV
let nv = unitvec(2)*0.034
let nv[0] = nvt
let x = a1/nv
let term = unitvec(2)
let i0 = unitvec(2)
let k = 1
while k < 30
  let term = term*(x/2)^2/(k*k)
  let i0 = i0 + term
  let k = k + 1
end
let hand = 1000*nv*ln(i0)
let sh1 = (m0 - m1)*1000
let sh2 = (m0 - m2)*1000
let h0 = hand[0]
let h1 = hand[1]

echo "input_amp_V = $&amp"
echo "qfg_mean_undriven_V = $&m0"
echo "qfg_mean_30k_V = $&m1"
echo "qfg_mean_1k_V = $&m2"
echo "shift_30k_mV = $&sh1"
echo "shift_1k_mV = $&sh2"
echo "qfg_peak_30k_V = $a1"
echo "qfg_peak_1k_V = $a2"
echo "drift_last_2ms_undriven_30k_1k_V = $d0 $d1 $d2"
echo "sink_nvt_V = $&nvt"
echo "hand_shift_mV = $&h0"
echo "hand_shift_nvt34_mV = $&h1"
.endc
.end
