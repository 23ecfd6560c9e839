* model_sum: gm and current of the summing stage's sinks and mirror load at the loop's balance
.include $ROOT/benches/codes.sp
.param rng=1 trim=8 io=15u

* supply and the loop's own bias current
VDD VDD 0 {vdd}
XIB BSUM BDYN BCOMP 0 VDD 0 ib_ptat
VDYN VDD BDYN 0
VCOMP VDD BCOMP 0

* at balance T1 splits against T2, so O1 and O2 each carry half the comparator's current
IO1 VDD O1 {io}
IO2 VDD O2 {io}

* P and PC held by a source, moved onto the mirror diode's level X1 as the loop holds it at balance
XSUM O1 O2 P P VBN VBP BSUM REN0 REN1 VDD 0 comp_sum
VP P 0 {vdd/2}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

.control
set num_threads=1

* set failsafe values
let gm_s1_us = 0
let gm_s2_us = 0
let gm_l1_us = 0
let gm_l2_us = 0
let id_s1_ua = 0
let id_l1_ua = 0
let p_x1_mv = 1e3

* P onto X1 in a few operating points
let step = 0
while step < 6
  op
  let level = v(xsum.x1)
  alter VP dc = $&level
  destroy
  let step = step + 1
end

* read each device at the last point
op
let p_x1_mv = 1e3*(v(p) - v(xsum.x1))
let gm_s1_us = 1e6*@m.xsum.xs1.msky130_fd_pr__nfet_01v8[gm]
let gm_s2_us = 1e6*@m.xsum.xs2.msky130_fd_pr__nfet_01v8[gm]
let gm_l1_us = 1e6*@m.xsum.xml1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_l2_us = 1e6*@m.xsum.xml2.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_s1_ua = 1e6*abs(@m.xsum.xs1.msky130_fd_pr__nfet_01v8[id])
let id_l1_ua = 1e6*abs(@m.xsum.xml1.msky130_fd_pr__pfet_01v8_lvt[id])
print p_x1_mv gm_s1_us gm_s2_us gm_l1_us gm_l2_us id_s1_ua id_l1_ua
.endc
.end
