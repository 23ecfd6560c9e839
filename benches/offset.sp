* offset: untrimmed input offset at common mode cm, OUT held at VDD/2 by a servo on INN
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cm=0.9

* inputs through 1 kOhm; the servo moves INN until OUT sits at VDD/2
VCM COMMON 0 {cm}
RINP COMMON INP 1k
BSERVO SERVO COMMON V = 2000*(V(OUT)-V(MID))*V(HANDOVER)
RINN SERVO INN 1k

* the first operating point holds OUT by current into the fold's output, as the gm bench does, with
* INN at INP; over one second the hold hands over to the servo on INN, each step starting from the
* one before. Solved directly, the servo's operating point took 2.7 times the iterations on average.
VHANDOVER HANDOVER 0 PWL(0 0 1 1)
BHOLD 0 XDUT.GP I = 1m*(V(OUT)-V(MID))*(1 - V(HANDOVER))

* start with gmin stepping, in steps of 2, as the gm bench does
.options noopiter gminfactor=2 noinit

* default tolerances: reltol 1e-6 with vntol 1e-9 lost the operating point
* of more samples at cm 0.05 V; a converged offset moves by under 1e-8 mV
.control
set num_threads=1
let vos_mv = 1e6

* hand over, then hold a second on the servo alone; gear damps what the long steps leave
option method=gear
tran 0.1 2 0 0.5
* read the last point, if the transient reached it
let last = length(time) - 1
if time[last] > 1.999
  let vos_mv = 1000*(v(inp)[last] - v(inn)[last])
end
print vos_mv
.endc
.end
