* pairs_block: input offset of both pairs together at common mode VDD/2, 150 uA/V levels
.param itail=9.6u irep=2.4u

* sweep the differential input about VDD/2
VDD VDD 0 {vdd}
VCM CM 0 {vdd/2}
VID ID 0 0
EINP INP CM ID 0 0.5
EINN INN CM ID 0 -0.5

* bias the tails with ideal sources at their mid-rail currents
ISN SN 0 {itail}
ISP VDD SP {itail}
ISNS SNS 0 {itail/4}
ISPS VDD SPS {itail/4}
ISNR SNR 0 {irep}
ISPR VDD SPR {irep}
VA A 0 0.71
VB B 0 0.66

* hold the drains at their levels in the amplifier
VDN1 DN1 0 {vdd-0.14}
VDN2 DN2 0 {vdd-0.14}
VDNS DNS 0 {vdd-0.44}
VDP1 DP1 0 0.1
VDP2 DP2 0 0.1
VDPS DPS 0 0.39

XDUT INP INN DN1 DN2 DP1 DP2 SN SP SNS DNS SPS DPS A B SNR SPR VDD 0 pairs

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
dc vid -5m 5m 0.05m
* add the N and P drain differences, as the fold does
let signal = (i(vdn2) - i(vdn1)) + (i(vdp2) - i(vdp1))
let vos_mv = 1e6
meas dc vid_zero find v(id) when signal=0
let vos_mv = 1000*vid_zero
print vos_mv
.endc
.end
