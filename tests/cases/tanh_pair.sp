* tanh pair gm case
* Behavioural complementary pair with analytic slopes, for benches/gmx.py, swept as the
* gm bench sweeps the amplifier.
* Each side carries In*tanh(Vid/(2 n Ut)) between its drains; its tail is
* handed over with a logistic in cm = (V(INP) + V(INN))/2, so
* gm_n = In/(2 nn ut) * wn(cm) and gm_p = Ip/(2 np ut) * wp(cm) at Vid = 0.

* pair constants
.param in_tail=10u ip_tail=10u nn=1.3 np=1.45 ut=0.025852
* output branch passes fold_share of gmT, so gout/gmT is known
.param fold_share=0.97
* handover: N half on at cm_n, P half on at cm_p, logistic width cm_w
.param cm_n=0.7 cm_p=1.1 cm_w=0.04

* sweep of the gm bench: 0 to 1.8 V in 20 mV steps, up with Vid = +2 delta and down with -2 delta
.param delta=0.1m points=91 second=1 sweep={(points - 1)*second}
VCOMMON common 0 PWL(0 0 {sweep} 1.8 {sweep+second} 1.8 {2*sweep+second} 0)
VHALF half 0 PWL(0 {delta} {sweep} {delta} {sweep+second} {-delta})
VGRID grid 0 PWL(0 0 {second} 1) r=0
RGRID grid 0 1k
BINP INP 0 V = V(common) + V(half)
BINN INN 0 V = V(common) - V(half)
VDD VDD 0 dc 1.8

* N pair, current into DN1 and DN2
VN1 VDD DN1 dc 0
VN2 VDD DN2 dc 0
BN1 DN1 0 I = in_tail/(1 + exp(-((V(INP) + V(INN))/2 - cm_n)/cm_w)) * (1 + tanh((V(INP) - V(INN))/(2*nn*ut)))/2
BN2 DN2 0 I = in_tail/(1 + exp(-((V(INP) + V(INN))/2 - cm_n)/cm_w)) * (1 - tanh((V(INP) - V(INN))/(2*nn*ut)))/2

* P pair, current out of DP1 and DP2; MP01 on INP gives less as INP rises
BP1 VDD DP1 I = ip_tail/(1 + exp(((V(INP) + V(INN))/2 - cm_p)/cm_w)) * (1 - tanh((V(INP) - V(INN))/(2*np*ut)))/2
BP2 VDD DP2 I = ip_tail/(1 + exp(((V(INP) + V(INN))/2 - cm_p)/cm_w)) * (1 + tanh((V(INP) - V(INN))/(2*np*ut)))/2
VP1 DP1 0 dc 0
VP2 DP2 0 dc 0

* output branch: the fold's share of both pairs' differential current
VOUT VDD OUTNODE dc 0
BOUT OUTNODE 0 I = fold_share*(I(VN1) - I(VN2) - I(VP1) + I(VP2))

* the gm bench's tolerances; the default reltol leaves 0.05 % of error in the difference
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 gmin=1e-15 noinit
.csparam points={points}
.csparam second={second}
.csparam stop={2*sweep+second}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&second $&stop 0 $&second
linearize v(common) v(inp) v(inn) i(vn1) i(vn2) i(vp1) i(vp2) i(vout)

* pair each point going up with the same point coming down
let cm = vector(points)
let cmdown = vector(points)
let vid = vector(points)
let in = vector(points)
let ip = vector(points)
let iout = vector(points)
let index = 0
while index < points
  let down = 2*points - 1 - index
  let cm[index] = v(common)[index]
  let cmdown[index] = v(common)[down]
  let vid[index] = v(inp)[index] - v(inn)[index] - v(inp)[down] + v(inn)[down]
  let in[index] = i(vn1)[index] - i(vn2)[index] - i(vn1)[down] + i(vn2)[down]
  let ip[index] = i(vp1)[index] - i(vp2)[index] - i(vp1)[down] + i(vp2)[down]
  let iout[index] = i(vout)[index] - i(vout)[down]
  let index = index + 1
end
setscale cm
wrdata gm.dat cmdown vid in ip iout
.endc
.end
