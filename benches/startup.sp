* startup: follower at common mode cm, VDD ramped in 10 us; settling time from VDD at 90 %, end state against the operating point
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

* reference copy at the final supply from the start: its state at time 0 is the operating point
* that the end state must match. Its code comes from the decoder's truth table (codes.sp), since
* an op before the transient would start the decoder's Icarus run twice, which d_cosim refuses.
.include $ROOT/benches/codes.sp
VDDREF SUPPLYREF 0 {vdd}
VBIASREF BIASREF 0 {vdd}
IBIASREF BIASREF IBIASREF 10u
VINREF SOURCEREF 0 {cm}
RINPREF SOURCEREF INPREF 1k
VFBREF OUTREF INNREF 0
XREF SUPPLYREF 0 INPREF INNREF OUTREF IBIASREF 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 REN0 REN1 amp
VMIDREF MIDREF 0 {vdd/2}
RLOADREF OUTREF MIDREF 50k
CLOADREF OUTREF 0 10p

.control
set num_threads=1
* steps up to 1 us once settled, for the reference copy's cost; gear, since the
* trapezoidal rule rings by about 1 % in the probe currents at those steps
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
* end state against the reference's operating point
let reference = i(v.xref.vpn1) + i(v.xref.vpn2) + i(v.xref.vpp1) + i(v.xref.vpp2)
let start_err_pct = 100*abs(tails_end/reference[0] - 1)
let start_out_mv = 1000*abs(out_end - v(outref)[0])
print settle_us start_err_pct start_out_mv
.endc
.end
