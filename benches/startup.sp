* startup: follower at common mode cm, VDD ramped in 10 us; settling time from VDD at 90 %, and the end state that
* benches/startup.py compares with the operating point (startup_op.sp)
.include $ROOT/benches/whole.sp
.param rng=1 trim=8 cm=0.9

* supplies ramp together; the input sits at cm in proportion to the supply
VDD VDD 0 PWL(0 0 1u 0 11u {vdd})
VBIAS BIASSUPPLY 0 PWL(0 0 1u 0 11u {vdd})
* the bias current comes up with the supply, as an on-chip reference would
IBIAS BIASSUPPLY IBIAS PWL(0 0 1u 0 11u 10u)
BMID MID 0 V = V(VDD)/2
BIN SOURCE 0 V = V(VDD)*{cm}/{vdd}
RINP SOURCE INP 1k
VFB OUT INN 0

.control
set num_threads=1
* steps up to 1 us once settled; gear, since the trapezoidal rule rings by about 1 % in the
* probe currents at those steps
option method=gear
tran 0.1u 150u 0 1u
* tail currents through the four drain probes
let tails = i(v.xdut.xamp.vpn1) + i(v.xdut.xamp.vpn2) + i(v.xdut.xamp.vpp1) + i(v.xdut.xamp.vpp2)
* final values as the mean of the last 10 us: a lone last sample can sit off by a solver step
let tails_end = 0
meas tran tails_end avg tails from=140u to=150u
let out_end = 0
meas tran out_end avg v(out) from=140u to=150u
let loop_error = abs(tails/tails_end - 1)
let out_error = abs(v(out) - out_end)
let threshold = 0.9*v(vdd)[length(v(vdd)) - 1]
set threshold_volts = $&threshold
let supply_up = 0
meas tran supply_up when v(vdd)=$threshold_volts rise=1
let loop_settled = 1
meas tran loop_settled when loop_error=0.01 cross=last
let out_settled = 1
meas tran out_settled when out_error=5m cross=last
let settled = loop_settled
if out_settled > loop_settled
  let settled = out_settled
end
let settle_us = 1e6*(settled - supply_up)
* end state at full precision
set numdgt = 17
print settle_us tails_end out_end
.endc
.end
