* step: unity follower at common mode cm, 0.1 % settling of a 10 mV step and slew rate of a 400 mV step
.include $ROOT/benches/dut.sp
.param rng=1 trim=8 cm={vdd/2}

* steps
* small: cm - 5 mV to cm + 5 mV at 0.5 us, settling judged up to 4.5 us
* large: low to low + 0.4 V at 9.5 us and back at 13.5 us, low = cm - 0.2 V held inside
* 0.1 V to VDD-0.5 V (0.1 to 0.5 V at cm 0.1, VDD-0.5 to VDD-0.1 V at cm VDD-0.1);
* 5 us at low first, since the gm loop takes 2 to 5 us to follow a common-mode move
.param low={max(0.1, min(cm - 0.2, vdd - 0.5))}
VIN SOURCE 0 PWL(0 {cm - 5m} 0.5u {cm - 5m} 0.502u {cm + 5m} 4.5u {cm + 5m} 4.502u {low}
+ 9.5u {low} 9.502u {low + 0.4} 13.5u {low + 0.4} 13.502u {low} 17.5u {low})
RINP SOURCE INP 1k
VFB OUT INN 0

.control
set num_threads=1
tran 5n 17.5u 0 10n
* small step: last exit from +/-10 uV around the value at 4.5 us
let final = 0
meas tran final find v(out) at=4.5u
let error = abs(v(out) - final)
let settled = 4.5u
meas tran settled when error=10u cross=last from=0.5u to=4.5u
let settle_ns = 1e9*(settled - 0.5u)
* large steps: 20 % to 80 % of the input step
let low = 0
meas tran low find v(source) at=9.4u
let level20 = low + 0.08
let level80 = low + 0.32
let rise20 = 9.5u
let rise80 = 13.5u
meas tran rise20 when v(out)=$&level20 rise=1 from=9.5u to=13.5u
meas tran rise80 when v(out)=$&level80 rise=1 from=9.5u to=13.5u
let fall80 = 13.5u
let fall20 = 17.5u
meas tran fall80 when v(out)=$&level80 fall=1 from=13.5u to=17.5u
meas tran fall20 when v(out)=$&level20 fall=1 from=13.5u to=17.5u
let slew_up_vus = 0.24/(1e6*(rise80 - rise20))
let slew_down_vus = 0.24/(1e6*(fall20 - fall80))
print settle_ns slew_up_vus slew_down_vus
.endc
.end
