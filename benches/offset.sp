* offset: untrimmed input offset at common mode cm, OUT held at VDD/2 by a servo on INN
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cm=0.9

* inputs through 1 kOhm; the servo moves INN until OUT sits at VDD/2
VCM COMMON 0 {cm}
RINP COMMON INP 1k
BSERVO SERVO COMMON V = 2000*(V(OUT)-V(MID))
RINN SERVO INN 1k

* default tolerances: reltol 1e-6 with vntol 1e-9 lost the operating point
* of more samples at cm 0.05 V; a converged offset moves by under 1e-8 mV
.control
set num_threads=1
let vos_mv = 1e6
op
let vos_mv = 1000*(v(inp) - v(inn))
print vos_mv
.endc
.end
