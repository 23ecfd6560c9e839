* spread: unity follower at common mode cm, 150 uA/V: loop UGF and PM, closed-loop -3 dB, 0.1 % settling of a 10 mV step
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cm=0.9

* input: cm - 5 mV, stepped to cm + 5 mV at 0.5 us (the operating point sits at cm - 5 mV)
VIN SOURCE 0 PWL(0 {cm - 5m} 0.5u {cm - 5m} 0.502u {cm + 5m} 8u {cm + 5m})
RINP SOURCE INP 1k
VFB OUT INN 0

.control
set num_threads=1
* loop gain, broken for AC in the feedback wire as the follower bench does
alter VFB acmag=1
ac dec 40 1k 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let crossover = 0
meas ac crossover when loop_db=0 fall=1
let phase = 0
meas ac phase find loop_deg at=crossover
let ugf_mhz = crossover/1e6
let pm_deg = 180 + phase
print ugf_mhz pm_deg
* closed loop from the source, -3 dB from its value at 1 kHz
alter VFB acmag=0
alter VIN acmag=1
ac dec 40 1k 1g
let gain_db = db(v(out)/v(source)) - db(v(out)[0]/v(source)[0])
let corner = 0
meas ac corner when gain_db=-3 fall=1
let bw_mhz = corner/1e6
print bw_mhz
* step: last exit from +/-10 uV (0.1 %) of the value at 8 us
tran 2n 8u 0 5n
let final = 0
meas tran final find v(out) at=8u
let error = abs(v(out) - final)
let settled = 8u
meas tran settled when error=10u cross=last from=0.5u to=8u
let settle_ns = 1e9*(settled - 0.5u)
print settle_ns
.endc
.end
