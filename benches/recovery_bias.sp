* recovery_bias: unity follower after a full-range falling step, at IBIAS {ibias} and range code {rng}
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 high={vdd-0.3} low=0.3

* input: VDD-0.3 V, stepped to 0.3 V with a 2 ns edge at 0.2 us
VIN SOURCE 0 PWL(0 {high} 0.2u {high} 0.202u {low} 6u {low})
RINP SOURCE INP 1k
VFB OUT INN 0

* tolerance tight enough that a lasting oscillation is not damped away numerically
.options reltol=1e-4

.control
set num_threads=1
tran 2n 2.7u 0 2n
* OUT's peak-to-peak 2 to 2.5 us after the step's edge, past the slowest slew's end
let step_high = 10
let step_low = -10
meas tran step_high max v(out) from=2.2u to=2.7u
meas tran step_low min v(out) from=2.2u to=2.7u
let ring_mv = 1000*(step_high - step_low)
print ring_mv
.endc
.end
