* bulrail op-amp with its code decoder
.subckt bulrail VDD VSS INP INN OUT IBIAS TEST RNG1 RNG0 TRIM3 TRIM2 TRIM1 TRIM0

* codes: threshold at VDD/2, following the supply
ahalf %vd(VDD VSS) %vd(half_supply VSS) half
.model half gain(gain=0.5)
acodes [%vd(RNG1 half_supply) %vd(RNG0 half_supply) %vd(TRIM3 half_supply)
+ %vd(TRIM2 half_supply) %vd(TRIM1 half_supply) %vd(TRIM0 half_supply)]
+ [code_rng1 code_rng0 code_trim3 code_trim2 code_trim1 code_trim0] code_input
.model code_input adc_bridge(in_low=0 in_high=0)

* decoder: rtl/rref_decoder.sv under rtl/rref_decoder_cosim.sv, compiled by Icarus
* output vector: ren[1:0] then sel[47:0], each MSB first
* d_cosim holds its outputs at 0 in .op, .dc and .ac; the codes arrive only in .tran, a few ns in
* libvvp runs once a process: one analysis and one bulrail instance per ngspice run
adecoder [code_rng1 code_rng0 code_trim3 code_trim2 code_trim1 code_trim0] [
+ line_ren1 line_ren0 line_sel47 line_sel46 line_sel45 line_sel44 line_sel43 line_sel42 line_sel41 line_sel40 line_sel39 line_sel38 line_sel37 line_sel36 line_sel35 line_sel34
+ line_sel33 line_sel32 line_sel31 line_sel30 line_sel29 line_sel28 line_sel27 line_sel26 line_sel25 line_sel24 line_sel23 line_sel22 line_sel21 line_sel20 line_sel19 line_sel18
+ line_sel17 line_sel16 line_sel15 line_sel14 line_sel13 line_sel12 line_sel11 line_sel10 line_sel9 line_sel8 line_sel7 line_sel6 line_sel5 line_sel4 line_sel3 line_sel2
+ line_sel1 line_sel0
+ ] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rref_decoder.vvp"]

* lines: a unit level times the supply, so that 1 is VDD during a supply ramp too
alevels [
+ line_ren1 line_ren0 line_sel0 line_sel1 line_sel2 line_sel3 line_sel4 line_sel5 line_sel6 line_sel7 line_sel8 line_sel9 line_sel10 line_sel11 line_sel12 line_sel13
+ line_sel14 line_sel15 line_sel16 line_sel17 line_sel18 line_sel19 line_sel20 line_sel21 line_sel22 line_sel23 line_sel24 line_sel25 line_sel26 line_sel27 line_sel28 line_sel29
+ line_sel30 line_sel31 line_sel32 line_sel33 line_sel34 line_sel35 line_sel36 line_sel37 line_sel38 line_sel39 line_sel40 line_sel41 line_sel42 line_sel43 line_sel44 line_sel45
+ line_sel46 line_sel47
+ ] [
+ unit_ren1 unit_ren0 unit_sel0 unit_sel1 unit_sel2 unit_sel3 unit_sel4 unit_sel5 unit_sel6 unit_sel7 unit_sel8 unit_sel9 unit_sel10 unit_sel11 unit_sel12 unit_sel13
+ unit_sel14 unit_sel15 unit_sel16 unit_sel17 unit_sel18 unit_sel19 unit_sel20 unit_sel21 unit_sel22 unit_sel23 unit_sel24 unit_sel25 unit_sel26 unit_sel27 unit_sel28 unit_sel29
+ unit_sel30 unit_sel31 unit_sel32 unit_sel33 unit_sel34 unit_sel35 unit_sel36 unit_sel37 unit_sel38 unit_sel39 unit_sel40 unit_sel41 unit_sel42 unit_sel43 unit_sel44 unit_sel45
+ unit_sel46 unit_sel47
+ ] unit_output
.model unit_output dac_bridge(out_low=0 out_high=1)
.model supply_scale mult
ascale_ren1 [%v(unit_ren1) %vd(VDD VSS)] %vd(REN1 VSS) supply_scale
ascale_ren0 [%v(unit_ren0) %vd(VDD VSS)] %vd(REN0 VSS) supply_scale
ascale_sel0 [%v(unit_sel0) %vd(VDD VSS)] %vd(SEL0 VSS) supply_scale
ascale_sel1 [%v(unit_sel1) %vd(VDD VSS)] %vd(SEL1 VSS) supply_scale
ascale_sel2 [%v(unit_sel2) %vd(VDD VSS)] %vd(SEL2 VSS) supply_scale
ascale_sel3 [%v(unit_sel3) %vd(VDD VSS)] %vd(SEL3 VSS) supply_scale
ascale_sel4 [%v(unit_sel4) %vd(VDD VSS)] %vd(SEL4 VSS) supply_scale
ascale_sel5 [%v(unit_sel5) %vd(VDD VSS)] %vd(SEL5 VSS) supply_scale
ascale_sel6 [%v(unit_sel6) %vd(VDD VSS)] %vd(SEL6 VSS) supply_scale
ascale_sel7 [%v(unit_sel7) %vd(VDD VSS)] %vd(SEL7 VSS) supply_scale
ascale_sel8 [%v(unit_sel8) %vd(VDD VSS)] %vd(SEL8 VSS) supply_scale
ascale_sel9 [%v(unit_sel9) %vd(VDD VSS)] %vd(SEL9 VSS) supply_scale
ascale_sel10 [%v(unit_sel10) %vd(VDD VSS)] %vd(SEL10 VSS) supply_scale
ascale_sel11 [%v(unit_sel11) %vd(VDD VSS)] %vd(SEL11 VSS) supply_scale
ascale_sel12 [%v(unit_sel12) %vd(VDD VSS)] %vd(SEL12 VSS) supply_scale
ascale_sel13 [%v(unit_sel13) %vd(VDD VSS)] %vd(SEL13 VSS) supply_scale
ascale_sel14 [%v(unit_sel14) %vd(VDD VSS)] %vd(SEL14 VSS) supply_scale
ascale_sel15 [%v(unit_sel15) %vd(VDD VSS)] %vd(SEL15 VSS) supply_scale
ascale_sel16 [%v(unit_sel16) %vd(VDD VSS)] %vd(SEL16 VSS) supply_scale
ascale_sel17 [%v(unit_sel17) %vd(VDD VSS)] %vd(SEL17 VSS) supply_scale
ascale_sel18 [%v(unit_sel18) %vd(VDD VSS)] %vd(SEL18 VSS) supply_scale
ascale_sel19 [%v(unit_sel19) %vd(VDD VSS)] %vd(SEL19 VSS) supply_scale
ascale_sel20 [%v(unit_sel20) %vd(VDD VSS)] %vd(SEL20 VSS) supply_scale
ascale_sel21 [%v(unit_sel21) %vd(VDD VSS)] %vd(SEL21 VSS) supply_scale
ascale_sel22 [%v(unit_sel22) %vd(VDD VSS)] %vd(SEL22 VSS) supply_scale
ascale_sel23 [%v(unit_sel23) %vd(VDD VSS)] %vd(SEL23 VSS) supply_scale
ascale_sel24 [%v(unit_sel24) %vd(VDD VSS)] %vd(SEL24 VSS) supply_scale
ascale_sel25 [%v(unit_sel25) %vd(VDD VSS)] %vd(SEL25 VSS) supply_scale
ascale_sel26 [%v(unit_sel26) %vd(VDD VSS)] %vd(SEL26 VSS) supply_scale
ascale_sel27 [%v(unit_sel27) %vd(VDD VSS)] %vd(SEL27 VSS) supply_scale
ascale_sel28 [%v(unit_sel28) %vd(VDD VSS)] %vd(SEL28 VSS) supply_scale
ascale_sel29 [%v(unit_sel29) %vd(VDD VSS)] %vd(SEL29 VSS) supply_scale
ascale_sel30 [%v(unit_sel30) %vd(VDD VSS)] %vd(SEL30 VSS) supply_scale
ascale_sel31 [%v(unit_sel31) %vd(VDD VSS)] %vd(SEL31 VSS) supply_scale
ascale_sel32 [%v(unit_sel32) %vd(VDD VSS)] %vd(SEL32 VSS) supply_scale
ascale_sel33 [%v(unit_sel33) %vd(VDD VSS)] %vd(SEL33 VSS) supply_scale
ascale_sel34 [%v(unit_sel34) %vd(VDD VSS)] %vd(SEL34 VSS) supply_scale
ascale_sel35 [%v(unit_sel35) %vd(VDD VSS)] %vd(SEL35 VSS) supply_scale
ascale_sel36 [%v(unit_sel36) %vd(VDD VSS)] %vd(SEL36 VSS) supply_scale
ascale_sel37 [%v(unit_sel37) %vd(VDD VSS)] %vd(SEL37 VSS) supply_scale
ascale_sel38 [%v(unit_sel38) %vd(VDD VSS)] %vd(SEL38 VSS) supply_scale
ascale_sel39 [%v(unit_sel39) %vd(VDD VSS)] %vd(SEL39 VSS) supply_scale
ascale_sel40 [%v(unit_sel40) %vd(VDD VSS)] %vd(SEL40 VSS) supply_scale
ascale_sel41 [%v(unit_sel41) %vd(VDD VSS)] %vd(SEL41 VSS) supply_scale
ascale_sel42 [%v(unit_sel42) %vd(VDD VSS)] %vd(SEL42 VSS) supply_scale
ascale_sel43 [%v(unit_sel43) %vd(VDD VSS)] %vd(SEL43 VSS) supply_scale
ascale_sel44 [%v(unit_sel44) %vd(VDD VSS)] %vd(SEL44 VSS) supply_scale
ascale_sel45 [%v(unit_sel45) %vd(VDD VSS)] %vd(SEL45 VSS) supply_scale
ascale_sel46 [%v(unit_sel46) %vd(VDD VSS)] %vd(SEL46 VSS) supply_scale
ascale_sel47 [%v(unit_sel47) %vd(VDD VSS)] %vd(SEL47 VSS) supply_scale

xamp VDD VSS INP INN OUT IBIAS TEST
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47
+ REN0 REN1 amp

.ends bulrail
