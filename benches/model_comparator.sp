* model_comparator: the comparator's dV, each device's gmf, the T1 side's balance level and Rref at the code
.include $ROOT/benches/codes.sp
.param rng=1 trim=8 vout=0.35

* supply and the loop's own bias current
VDD VDD 0 {vdd}
XIB BSUM BDYN BCOMP 0 VDD 0 ib_ptat
VSUM VDD BSUM 0
VDYN VDD BDYN 0

* comparator bias; 0 V probes carry MS3 and MS4 into C and D
XCBIAS CBIAS DBIAS GP1 GM1 BCOMP REN0 REN1 VDD 0 comp_bias
VMS3 CBIAS C 0
VMS4 DBIAS D 0

* T1 side fed by copies of MS3 and MS4 with no converter, so MP26 and MP27 carry Ib each
FA 0 A VMS3 1
FB 0 B VMS4 1

* comparator with its gates behind AC sources and its sources grounded for AC, so each drain reads its own gm
VGP GPC GP1 dc 0 ac 0
VGM GMC GM1 dc 0 ac 0
XCOMP A B C D GPC GMC O1 O2 0 comparator
CA A 0 1
CB B 0 1
CC C 0 1
CD D 0 1

* outputs held at the summing stage's cascode level
VO1 O1 0 {vout}
VO2 O2 0 {vout}

* reference resistor at the code
XRREF C D 0 r1_string1_tap0 r1_string1_tap1 r1_string1_tap2 r1_string1_tap3 r1_string1_tap4 r1_string1_tap5 r1_string1_tap6 r1_string1_tap7 r1_string1_tap8 r1_string1_tap9 r1_string1_tap10 r1_string1_tap11 r1_string1_tap12 r1_string1_tap13 r1_string1_tap14 r1_string1_tap15 r1_string2_tap0 r1_string2_tap1 r1_string2_tap2 r1_string2_tap3 r1_string2_tap4 r1_string2_tap5 r1_string2_tap6 r1_string2_tap7 r1_string2_tap8 r1_string2_tap9 r1_string2_tap10 r1_string2_tap11 r1_string2_tap12 r1_string2_tap13 r1_string2_tap14 r1_string2_tap15 r1_string3_tap0 r1_string3_tap1 r1_string3_tap2 r1_string3_tap3 r1_string3_tap4 r1_string3_tap5 r1_string3_tap6 r1_string3_tap7 r1_string3_tap8 r1_string3_tap9 r1_string3_tap10 r1_string3_tap11 r1_string3_tap12 r1_string3_tap13 r1_string3_tap14 r1_string3_tap15 r1_string4_tap0 r1_string4_tap1 r1_string4_tap2 r1_string4_tap3 r1_string4_tap4 r1_string4_tap5 r1_string4_tap6 r1_string4_tap7 r1_string4_tap8 r1_string4_tap9 r1_string4_tap10 r1_string4_tap11 r1_string4_tap12 r1_string4_tap13 r1_string4_tap14 r1_string4_tap15 r2_string1_tap0 r2_string1_tap1 r2_string1_tap2 r2_string1_tap3 r2_string1_tap4 r2_string1_tap5 r2_string1_tap6 r2_string1_tap7 r2_string1_tap8 r2_string1_tap9 r2_string1_tap10 r2_string1_tap11 r2_string1_tap12 r2_string1_tap13 r2_string1_tap14 r2_string1_tap15 r2_string2_tap0 r2_string2_tap1 r2_string2_tap2 r2_string2_tap3 r2_string2_tap4 r2_string2_tap5 r2_string2_tap6 r2_string2_tap7 r2_string2_tap8 r2_string2_tap9 r2_string2_tap10 r2_string2_tap11 r2_string2_tap12 r2_string2_tap13 r2_string2_tap14 r2_string2_tap15 r2_string3_tap0 r2_string3_tap1 r2_string3_tap2 r2_string3_tap3 r2_string3_tap4 r2_string3_tap5 r2_string3_tap6 r2_string3_tap7 r2_string3_tap8 r2_string3_tap9 r2_string3_tap10 r2_string3_tap11 r2_string3_tap12 r2_string3_tap13 r2_string3_tap14 r2_string3_tap15 r2_string4_tap0 r2_string4_tap1 r2_string4_tap2 r2_string4_tap3 r2_string4_tap4 r2_string4_tap5 r2_string4_tap6 r2_string4_tap7 r2_string4_tap8 r2_string4_tap9 r2_string4_tap10 r2_string4_tap11 r2_string4_tap12 r2_string4_tap13 r2_string4_tap14 r2_string4_tap15 rref
XRTAPS VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 r1_string1_tap0 r1_string1_tap1 r1_string1_tap2 r1_string1_tap3 r1_string1_tap4 r1_string1_tap5 r1_string1_tap6 r1_string1_tap7 r1_string1_tap8 r1_string1_tap9 r1_string1_tap10 r1_string1_tap11 r1_string1_tap12 r1_string1_tap13 r1_string1_tap14 r1_string1_tap15 r1_string2_tap0 r1_string2_tap1 r1_string2_tap2 r1_string2_tap3 r1_string2_tap4 r1_string2_tap5 r1_string2_tap6 r1_string2_tap7 r1_string2_tap8 r1_string2_tap9 r1_string2_tap10 r1_string2_tap11 r1_string2_tap12 r1_string2_tap13 r1_string2_tap14 r1_string2_tap15 r1_string3_tap0 r1_string3_tap1 r1_string3_tap2 r1_string3_tap3 r1_string3_tap4 r1_string3_tap5 r1_string3_tap6 r1_string3_tap7 r1_string3_tap8 r1_string3_tap9 r1_string3_tap10 r1_string3_tap11 r1_string3_tap12 r1_string3_tap13 r1_string3_tap14 r1_string3_tap15 r1_string4_tap0 r1_string4_tap1 r1_string4_tap2 r1_string4_tap3 r1_string4_tap4 r1_string4_tap5 r1_string4_tap6 r1_string4_tap7 r1_string4_tap8 r1_string4_tap9 r1_string4_tap10 r1_string4_tap11 r1_string4_tap12 r1_string4_tap13 r1_string4_tap14 r1_string4_tap15 r2_string1_tap0 r2_string1_tap1 r2_string1_tap2 r2_string1_tap3 r2_string1_tap4 r2_string1_tap5 r2_string1_tap6 r2_string1_tap7 r2_string1_tap8 r2_string1_tap9 r2_string1_tap10 r2_string1_tap11 r2_string1_tap12 r2_string1_tap13 r2_string1_tap14 r2_string1_tap15 r2_string2_tap0 r2_string2_tap1 r2_string2_tap2 r2_string2_tap3 r2_string2_tap4 r2_string2_tap5 r2_string2_tap6 r2_string2_tap7 r2_string2_tap8 r2_string2_tap9 r2_string2_tap10 r2_string2_tap11 r2_string2_tap12 r2_string2_tap13 r2_string2_tap14 r2_string2_tap15 r2_string3_tap0 r2_string3_tap1 r2_string3_tap2 r2_string3_tap3 r2_string3_tap4 r2_string3_tap5 r2_string3_tap6 r2_string3_tap7 r2_string3_tap8 r2_string3_tap9 r2_string3_tap10 r2_string3_tap11 r2_string3_tap12 r2_string3_tap13 r2_string3_tap14 r2_string3_tap15 r2_string4_tap0 r2_string4_tap1 r2_string4_tap2 r2_string4_tap3 r2_string4_tap4 r2_string4_tap5 r2_string4_tap6 r2_string4_tap7 r2_string4_tap8 r2_string4_tap9 r2_string4_tap10 r2_string4_tap11 r2_string4_tap12 r2_string4_tap13 r2_string4_tap14 r2_string4_tap15 rref_taps

* a second copy of the resistor between copies of C and D reads R1 + R2 at their own levels
EC CCOPY 0 C 0 1
ED DCOPY 0 D 0 1
VRC CCOPY C2 0
VRD D2 DCOPY 0
XRREF2 C2 D2 0 copy_r1_string1_tap0 copy_r1_string1_tap1 copy_r1_string1_tap2 copy_r1_string1_tap3 copy_r1_string1_tap4 copy_r1_string1_tap5 copy_r1_string1_tap6 copy_r1_string1_tap7 copy_r1_string1_tap8 copy_r1_string1_tap9 copy_r1_string1_tap10 copy_r1_string1_tap11 copy_r1_string1_tap12 copy_r1_string1_tap13 copy_r1_string1_tap14 copy_r1_string1_tap15 copy_r1_string2_tap0 copy_r1_string2_tap1 copy_r1_string2_tap2 copy_r1_string2_tap3 copy_r1_string2_tap4 copy_r1_string2_tap5 copy_r1_string2_tap6 copy_r1_string2_tap7 copy_r1_string2_tap8 copy_r1_string2_tap9 copy_r1_string2_tap10 copy_r1_string2_tap11 copy_r1_string2_tap12 copy_r1_string2_tap13 copy_r1_string2_tap14 copy_r1_string2_tap15 copy_r1_string3_tap0 copy_r1_string3_tap1 copy_r1_string3_tap2 copy_r1_string3_tap3 copy_r1_string3_tap4 copy_r1_string3_tap5 copy_r1_string3_tap6 copy_r1_string3_tap7 copy_r1_string3_tap8 copy_r1_string3_tap9 copy_r1_string3_tap10 copy_r1_string3_tap11 copy_r1_string3_tap12 copy_r1_string3_tap13 copy_r1_string3_tap14 copy_r1_string3_tap15 copy_r1_string4_tap0 copy_r1_string4_tap1 copy_r1_string4_tap2 copy_r1_string4_tap3 copy_r1_string4_tap4 copy_r1_string4_tap5 copy_r1_string4_tap6 copy_r1_string4_tap7 copy_r1_string4_tap8 copy_r1_string4_tap9 copy_r1_string4_tap10 copy_r1_string4_tap11 copy_r1_string4_tap12 copy_r1_string4_tap13 copy_r1_string4_tap14 copy_r1_string4_tap15 copy_r2_string1_tap0 copy_r2_string1_tap1 copy_r2_string1_tap2 copy_r2_string1_tap3 copy_r2_string1_tap4 copy_r2_string1_tap5 copy_r2_string1_tap6 copy_r2_string1_tap7 copy_r2_string1_tap8 copy_r2_string1_tap9 copy_r2_string1_tap10 copy_r2_string1_tap11 copy_r2_string1_tap12 copy_r2_string1_tap13 copy_r2_string1_tap14 copy_r2_string1_tap15 copy_r2_string2_tap0 copy_r2_string2_tap1 copy_r2_string2_tap2 copy_r2_string2_tap3 copy_r2_string2_tap4 copy_r2_string2_tap5 copy_r2_string2_tap6 copy_r2_string2_tap7 copy_r2_string2_tap8 copy_r2_string2_tap9 copy_r2_string2_tap10 copy_r2_string2_tap11 copy_r2_string2_tap12 copy_r2_string2_tap13 copy_r2_string2_tap14 copy_r2_string2_tap15 copy_r2_string3_tap0 copy_r2_string3_tap1 copy_r2_string3_tap2 copy_r2_string3_tap3 copy_r2_string3_tap4 copy_r2_string3_tap5 copy_r2_string3_tap6 copy_r2_string3_tap7 copy_r2_string3_tap8 copy_r2_string3_tap9 copy_r2_string3_tap10 copy_r2_string3_tap11 copy_r2_string3_tap12 copy_r2_string3_tap13 copy_r2_string3_tap14 copy_r2_string3_tap15 copy_r2_string4_tap0 copy_r2_string4_tap1 copy_r2_string4_tap2 copy_r2_string4_tap3 copy_r2_string4_tap4 copy_r2_string4_tap5 copy_r2_string4_tap6 copy_r2_string4_tap7 copy_r2_string4_tap8 copy_r2_string4_tap9 copy_r2_string4_tap10 copy_r2_string4_tap11 copy_r2_string4_tap12 copy_r2_string4_tap13 copy_r2_string4_tap14 copy_r2_string4_tap15 rref
XRTAPS2 VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 copy_r1_string1_tap0 copy_r1_string1_tap1 copy_r1_string1_tap2 copy_r1_string1_tap3 copy_r1_string1_tap4 copy_r1_string1_tap5 copy_r1_string1_tap6 copy_r1_string1_tap7 copy_r1_string1_tap8 copy_r1_string1_tap9 copy_r1_string1_tap10 copy_r1_string1_tap11 copy_r1_string1_tap12 copy_r1_string1_tap13 copy_r1_string1_tap14 copy_r1_string1_tap15 copy_r1_string2_tap0 copy_r1_string2_tap1 copy_r1_string2_tap2 copy_r1_string2_tap3 copy_r1_string2_tap4 copy_r1_string2_tap5 copy_r1_string2_tap6 copy_r1_string2_tap7 copy_r1_string2_tap8 copy_r1_string2_tap9 copy_r1_string2_tap10 copy_r1_string2_tap11 copy_r1_string2_tap12 copy_r1_string2_tap13 copy_r1_string2_tap14 copy_r1_string2_tap15 copy_r1_string3_tap0 copy_r1_string3_tap1 copy_r1_string3_tap2 copy_r1_string3_tap3 copy_r1_string3_tap4 copy_r1_string3_tap5 copy_r1_string3_tap6 copy_r1_string3_tap7 copy_r1_string3_tap8 copy_r1_string3_tap9 copy_r1_string3_tap10 copy_r1_string3_tap11 copy_r1_string3_tap12 copy_r1_string3_tap13 copy_r1_string3_tap14 copy_r1_string3_tap15 copy_r1_string4_tap0 copy_r1_string4_tap1 copy_r1_string4_tap2 copy_r1_string4_tap3 copy_r1_string4_tap4 copy_r1_string4_tap5 copy_r1_string4_tap6 copy_r1_string4_tap7 copy_r1_string4_tap8 copy_r1_string4_tap9 copy_r1_string4_tap10 copy_r1_string4_tap11 copy_r1_string4_tap12 copy_r1_string4_tap13 copy_r1_string4_tap14 copy_r1_string4_tap15 copy_r2_string1_tap0 copy_r2_string1_tap1 copy_r2_string1_tap2 copy_r2_string1_tap3 copy_r2_string1_tap4 copy_r2_string1_tap5 copy_r2_string1_tap6 copy_r2_string1_tap7 copy_r2_string1_tap8 copy_r2_string1_tap9 copy_r2_string1_tap10 copy_r2_string1_tap11 copy_r2_string1_tap12 copy_r2_string1_tap13 copy_r2_string1_tap14 copy_r2_string1_tap15 copy_r2_string2_tap0 copy_r2_string2_tap1 copy_r2_string2_tap2 copy_r2_string2_tap3 copy_r2_string2_tap4 copy_r2_string2_tap5 copy_r2_string2_tap6 copy_r2_string2_tap7 copy_r2_string2_tap8 copy_r2_string2_tap9 copy_r2_string2_tap10 copy_r2_string2_tap11 copy_r2_string2_tap12 copy_r2_string2_tap13 copy_r2_string2_tap14 copy_r2_string2_tap15 copy_r2_string3_tap0 copy_r2_string3_tap1 copy_r2_string3_tap2 copy_r2_string3_tap3 copy_r2_string3_tap4 copy_r2_string3_tap5 copy_r2_string3_tap6 copy_r2_string3_tap7 copy_r2_string3_tap8 copy_r2_string3_tap9 copy_r2_string3_tap10 copy_r2_string3_tap11 copy_r2_string3_tap12 copy_r2_string3_tap13 copy_r2_string3_tap14 copy_r2_string3_tap15 copy_r2_string4_tap0 copy_r2_string4_tap1 copy_r2_string4_tap2 copy_r2_string4_tap3 copy_r2_string4_tap4 copy_r2_string4_tap5 copy_r2_string4_tap6 copy_r2_string4_tap7 copy_r2_string4_tap8 copy_r2_string4_tap9 copy_r2_string4_tap10 copy_r2_string4_tap11 copy_r2_string4_tap12 copy_r2_string4_tap13 copy_r2_string4_tap14 copy_r2_string4_tap15 rref_taps

.options reltol=1e-6 abstol=1e-14 vntol=1e-8 gmin=1e-15

.control
set num_threads=1

* set failsafe values
let dv_mv = 0
let va = 0
let vab_mv = 0
let vcd_mv = 0
let ib_ua = 0
let ib4_ua = 0
let rcd_kohm = 0
let io1_ua = 0
let io2_ua = 0

* solve the operating point and read the bias
op
let dv_mv = 1e3*(v(gp1) - v(gm1))
let va = v(a)
let vab_mv = 1e3*(v(a) - v(b))
let vcd_mv = 1e3*(v(c) - v(d))
let ib_ua = 1e6*i(vms3)
let ib4_ua = 1e6*i(vms4)
let rcd_kohm = 1e-3*(v(c) - v(d))/i(vrc)
let io1_ua = 1e6*i(vo1)
let io2_ua = 1e6*i(vo2)
print dv_mv va vab_mv vcd_mv ib_ua ib4_ua rcd_kohm io1_ua io2_ua
destroy

* read MP26 and MP29 from GP1, then MP28 and MP27 from GM1
let gm26_us = 0
let gm29_us = 0
let gm28_us = 0
let gm27_us = 0
alter VGP acmag = 1
ac lin 1 1 1
let gm26_us = 1e6*abs(real(i(vo1)))
let gm29_us = 1e6*abs(real(i(vo2)))
destroy
alter VGP acmag = 0
alter VGM acmag = 1
ac lin 1 1 1
let gm28_us = 1e6*abs(real(i(vo1)))
let gm27_us = 1e6*abs(real(i(vo2)))
print gm26_us gm27_us gm28_us gm29_us
.endc
.end
