* recovery: unity follower after a full-range falling step and after a forced swing at OUT
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 high={vdd-0.3} low=0.3 kick=1m

* input: VDD-0.3 V, stepped to 0.3 V with a 2 ns edge at 0.2 us
VIN SOURCE 0 PWL(0 {high} 0.2u {high} 0.202u {low} 6u {low})
RINP SOURCE INP 1k
VFB OUT INN 0

* forced swing: ten periods of 21 MHz, 1 mA peak, into OUT from 2.2 us, which drives it rail to rail
BKICK 0 OUT I = {kick}*sin(2*pi*21e6*(time - 2.2u))*(time > 2.2u)*(time < 2.2u + 10/21e6)

* tolerance tight enough that a lasting oscillation is not damped away numerically
.options reltol=1e-4

.control
set num_threads=1
tran 2n 4.2u 0 2n
* OUT's peak-to-peak 1.5 to 2 us after the step's edge and 1 to 1.5 us after the forced swing
let step_high = 10
let step_low = -10
meas tran step_high max v(out) from=1.7u to=2.2u
meas tran step_low min v(out) from=1.7u to=2.2u
let kick_high = 10
let kick_low = -10
meas tran kick_high max v(out) from=3.68u to=4.18u
meas tran kick_low min v(out) from=3.68u to=4.18u
let step_pp_mv = 1000*(step_high - step_low)
let kick_pp_mv = 1000*(kick_high - kick_low)
print step_pp_mv kick_pp_mv
.endc
.end
