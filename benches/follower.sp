* follower: unity-follower loop gain, broken for AC by series injection in the feedback wire
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cm=0.9

* input at common mode cm through 1 kOhm; VFB closes the loop at DC
VIN SOURCE 0 {cm}
RINP SOURCE INP 1k
VFB OUT INN 0

.control
set num_threads=1
alter VFB acmag=1
ac dec 40 1k 1g
* OUT drives INN's gate capacitance, so that load stays in the loop
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
* loop gain table, for the datasheet's Bode plot
set wr_singlescale
set wr_vecnames
wrdata bode.dat loop_db loop_deg
let crossover = 0
meas ac crossover when loop_db=0 fall=1
let phase = 0
meas ac phase find loop_deg at=crossover
let ugf_mhz = crossover/1e6
let pm_deg = 180 + phase
print ugf_mhz pm_deg
.endc
.end
