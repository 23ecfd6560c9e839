* comparator_block: offset of the resistive comparator as V_AB - V_DC at balance, 150 uA/V levels
.param ib=7.5u rcd=33.3k vgate=0.26 dv=0.07 vout=0.33

* feed each source with Ib as MS1..MS4 do; hold O1 and O2 as comp_sum's cascodes do
VDD VDD 0 {vdd}
IA VDD A {ib}
IB VDD B {ib}
IC VDD C {ib}
ID VDD D {ib}
VO1 O1 0 {vout}
VO2 O2 0 {vout}

* drive the gates with dV about their level in the amplifier at tt
VGP GP1 0 {vgate + dv/2}
VGM GM1 0 {vgate - dv/2}

* degenerate: Rref across C-D, the converter as a resistor swept around it
RCD C D {rcd}
RAB A B {rcd}
XDUT A B C D GP1 GM1 O1 O2 0 comparator

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
let r0 = @rcd[resistance]
let rlo = 0.8*r0
let rhi = 1.25*r0
let rstep = 0.001*r0
dc rab $&rlo $&rhi $&rstep
let unbalance = i(vo1) - i(vo2)
let vab = v(a) - v(b)
let vdc = v(d) - v(c)
* find the balance that comp_sum's loop holds: equal currents in O1 and O2
let vos_mv = 1e6
meas dc vab_bal find vab when unbalance=0
meas dc vdc_bal find vdc when unbalance=0
let vos_mv = 1000*(vab_bal - vdc_bal)
print vos_mv
.endc
.end
