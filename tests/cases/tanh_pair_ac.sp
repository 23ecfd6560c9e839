* tanh pair gm case, small-signal reference
* The pair of tanh_pair.sp, read by a 1 Hz small-signal run at each common mode, the
* method that the gm bench's transient sweep replaced; a test compares the two.
* Behavioural complementary pair with analytic slopes, for benches/gmx.py.
* Each side carries In*tanh(Vid/(2 n Ut)) between its drains; its tail is
* handed over with a logistic in cm = (V(INP) + V(INN))/2, so
* gm_n = In/(2 nn ut) * wn(cm) and gm_p = Ip/(2 np ut) * wp(cm) at Vid = 0.

* pair constants
.param in_tail=10u ip_tail=10u nn=1.3 np=1.45 ut=0.025852
* output branch passes fold_share of gmT, so gout/gmT is known
.param fold_share=0.97
* handover: N half on at cm_n, P half on at cm_p, logistic width cm_w
.param cm_n=0.7 cm_p=1.1 cm_w=0.04

* inputs around common mode and differential
VCOMMON common 0 dc 0.9
VDIFFERENCE difference 0 dc 0 ac 1
BINP INP 0 V = V(common) + V(difference)/2
BINN INN 0 V = V(common) - V(difference)/2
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* sweep 0 to 1.8 V in 20 mV steps
let points = 91
let cm = vector(points)
let vid = vector(points)
let in = vector(points)
let ip = vector(points)
let iout = vector(points)
let index = 0
while index < points
  let common_mode = 0.02 * index
  alter VCOMMON dc = common_mode
  let cm[index] = common_mode
  * solve the operating point and the 1 Hz small-signal response
  ac lin 1 1 1
  let vid[index] = real(v(inp) - v(inn))
  let in[index] = real(i(vn1) - i(vn2))
  let ip[index] = real(i(vp1) - i(vp2))
  let iout[index] = real(i(vout))
  destroy
  let index = index + 1
end
* the vectors live in the constants plot; cm must be its scale for wr_singlescale
setplot const
setscale cm
wrdata gm_ac.dat vid in ip iout
.endc
.end
