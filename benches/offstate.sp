* offstate: follower at cm with IBIAS late, at the ends of its range, then removed: late-bias settling, detector margin, supply current and OUT leakage with the amplifier off
.include $ROOT/cells/amp.spice
.include $ROOT/benches/codes.sp
.param rng=1 trim=8 cm=0.9
.param ibias=10u ibias_low=8u ibias_high=12u late=50u
* phases: IBIAS {late} after the supply, its means from tfinal, IBIAS at ibias_low from tlow and at
* ibias_high from thigh, a falling ramp from tramp, the supply current off from tidd, OUT held from thold
.param tfinal=110u tlow=120u thigh=135u tramp=150u tidd=250u thold=260u
.csparam ibias_low={ibias_low}
.csparam tfinal={tfinal}
.csparam tlow={tlow}
.csparam tramp={tramp}
.csparam tidd={tidd}
.csparam thold={thold}

* supply ramped in 10 us as in the start-up bench, IBIAS the same ramp {late} later; the code
* lines are static at {vdd} (the decoder's own start is the start-up bench's)
VDD VDD 0 PWL(0 0 1u 0 11u {vdd})
VBIAS BIASSUPPLY 0 {vdd}
IBIAS BIASSUPPLY IBIASP PWL(0 0 {1u+late} 0 {11u+late} {ibias} {tlow} {ibias} {tlow+1u} {ibias_low} {thigh} {ibias_low}
+ {thigh+1u} {ibias_high} {tramp} {ibias_high} {tramp+12u} 0)
VIB IBIASP IBIAS 0
VTEST TEST 0 0
XDUT VDD 0 INP INN PIN IBIAS TEST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 REN0 REN1 amp

* unity follower, input at cm in proportion to the supply; 0 V probe for the current into OUT
BIN SOURCE 0 V = V(VDD)*{cm}/{vdd}
RINP SOURCE INP 1k
VFB OUT INN 0
VPIN OUT PIN 0
BMID MID 0 V = V(VDD)/2
RLOAD OUT MID 50k
CLOAD OUT 0 10p

* off: OUT held through 1 Ohm at 0.1 V, then at VDD-0.1 V, with 2 us moves from VDD/2
VHOLD HOLD 0 PWL(0 {vdd/2} {thold} {vdd/2} {thold+2u} 0.1 {thold+20u} 0.1 {thold+22u} {vdd-0.1})
VHOLDON HOLDON 0 PWL(0 0 {thold} 0 {thold+0.1u} 1)
BHOLD OUT HOLD I = V(HOLDON)*(V(OUT) - V(HOLD))

.control
set num_threads=1
* gear and 2 us steps at most, as the start-up bench (1 us there)
option method=gear
save v(vdd) v(out) i(vdd) i(vib) i(vpin) v(xdut.offh) i(v.xdut.vpn1) i(v.xdut.vpn2) i(v.xdut.vpp1) i(v.xdut.vpp2)
tran 0.1u 300u 0 2u
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let half = vdd_end/2
set half_volts = $&half

* late bias: the start-up row's settling, from VDD at 90 % until the tails are within 1 % and OUT
* within 5 mV of their means over the 10 us before tlow
let tails = i(v.xdut.vpn1) + i(v.xdut.vpn2) + i(v.xdut.vpp1) + i(v.xdut.vpp2)
let tails_end = 0
meas tran tails_end avg tails from=$&tfinal to=$&tlow
let out_end = 0
meas tran out_end avg v(out) from=$&tfinal to=$&tlow
let loop_error = abs(tails/tails_end - 1)
let out_error = abs(v(out) - out_end)
let threshold = 0.9*vdd_end
set threshold_volts = $&threshold
let supply_up = 0
meas tran supply_up when v(vdd)=$threshold_volts rise=1
let loop_settled = 1
meas tran loop_settled when loop_error=0.01 cross=last to=$&tlow
let out_settled = 1
meas tran out_settled when out_error=5m cross=last to=$&tlow
let settled = loop_settled
if out_settled > loop_settled
  let settled = out_settled
end
let late_bias_us = 1e6*(settled - supply_up)

* detector: OFFH at its highest with IBIAS at ibias_low and at ibias_high, then IBIAS when OFFH rises
* through VDD/2 on the falling ramp; the margin is ibias_low over that, or 0 if it fired before
let offh_on = vdd_end
meas tran offh_on max v(xdut.offh) from=$&tlow to=$&tramp
let trip = 1
meas tran trip find i(vib) when v(xdut.offh)=$half_volts rise=1 from=$&tramp
let det_margin = ibias_low/trip
if offh_on > half
  let det_margin = 0
end

* off: the supply current over the 10 us before thold, then the larger |current into OUT| held at
* 0.1 V and at VDD-0.1 V, each over the last 10 us of its 20
let idd = -1
meas tran idd avg i(vdd) from=$&tidd to=$&thold
let idd_off_ua = -1e6*idd
let t1 = thold + 10e-6
let t2 = thold + 20e-6
let t3 = thold + 30e-6
let t4 = thold + 40e-6
let leak_low = 1
meas tran leak_low avg i(vpin) from=$&t1 to=$&t2
let leak_high = 1
meas tran leak_high avg i(vpin) from=$&t3 to=$&t4
let out_leak_ua = 1e6*abs(leak_low)
if abs(leak_high) > abs(leak_low)
  let out_leak_ua = 1e6*abs(leak_high)
end
print late_bias_us det_margin idd_off_ua out_leak_ua
.endc
.end
