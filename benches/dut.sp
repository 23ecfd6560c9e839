* bulrail amplifier under test
.include $ROOT/cells/amp.spice
.include $ROOT/benches/codes.sp

* supply, and IBIAS (10 uA unless a bench sets ibias) from its own bench supply
.param ibias=10u
VDD VDD 0 {vdd}
VBIAS BIASSUPPLY 0 {vdd}
IBIAS BIASSUPPLY IBIAS {ibias}
* TEST low for normal operation, {vdd} for the test mode
.param test=0
VTEST TEST 0 {vdd*test}
XDUT VDD 0 INP INN OUT IBIAS TEST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 REN0 REN1 amp

* load: 10 pF parallel 50 kOhm to VDD/2
VMID MID 0 {vdd/2}
RLOAD OUT MID 50k
CLOAD OUT 0 10p
