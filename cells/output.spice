* bulrail output stage
.subckt output GP GN OUT DN1 DP1 TESTH TESTB CUTH CUTB VDD VSS

* output PMOS: lvt, since a regular pfet (Vt near 1 V) leaves no room for the class-AB at 1.62 V
* W/L 576, Vdsat 95 mV at tt (110 mV ff_hot) at Iq + 16 uA; L = 1 and no more width keep Vsg up,
* which sets the fold's PMOS headroom at ff_hot (Vsg 0.27 V there with OUT at 0.05 V)
XMPOUT OUT GATEP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=576 l=1 nf=36 ad=83.5 as=94.9 pd=586 ps=620

* output NMOS: lvt for the class-AB stack at ss_cold; W/L 192, Vdsat 66 mV at Iq + 16 uA
XMNOUT OUT GATEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=0.75 nf=18 ad=20.9 as=26.6 pd=149 ps=167

* Cascoded Miller compensation, as in Hogervorst's compact rail-to-rail amplifier: each capacitor feeds
* the output branch's cascode source (DN1 for the PMOS path, DP1 for the NMOS path), so the UGF is
* gmT/(Cc + C_gate/A2) and not gmT A2/((1 + A2) Cc + C_gate): the output gates' capacitance costs little
* where the output stage's gain falls at the rails, and there is no right-half-plane zero.
* 6.4 pF in all (gmT 150 uA/V, UGF 3.7 MHz ideal), split 1.6 pF on DN1 and 4.8 on DP1: at 0.1 V all of
* the P pair's signal enters DP1, at the top half of the N pair's, and 0.1 V kept the most margin and the
* slowest closed loop. Split 3.2 and 3.2 (tt): margin 78.0 to 69.3 deg, bandwidth spread 8.4 %; 2.6 and
* 3.8: 7.2 %; 2.2 and 4.2: 76.6 to 70.5 deg, 6.6 %. The slow doublet once seen with such a split (842 ns
* at tt, VDD-0.3 V) was the tails' share, gone with the pair-current returns (262 ns there now).
* 2.2 and 4.2 let a full-range step lock OUT at 21 MHz with IBIAS at 8 uA (ss_cold); 1.6 and 4.8 settle
* it down to 6 uA, with pm 59.4 deg at ff_hot (58.4 before) and review_r12_settling 413 ns (421).
* Series resistors (body 325 Ohm a square, heads 0.6 k): a left-half-plane zero, 11 deg more margin at
* tt, VDD/2, than with none; 5 kOhm raised the closed loop above -3 dB again near 20 MHz, 4.2 kOhm left
* the bandwidth spread at 8.0 % (tt) and slowed settling.
* Each resistor also sets a local loop: OUT, Cc, the cascode's source, the output gate. Above 1/(Rz Cc)
* that loop has two integrators and its crossover rises with the output current, so too large an Rz lets
* a full-range step lock OUT into a 21 MHz oscillation.
* 3.2 kOhm, PMOS path
XRZP OUT COMPP VSS sky130_fd_pr__res_high_po w=1 l=8
* 1.6 pF; zero near 31 MHz
XCMP COMPP DN1 sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
* 2.55 kOhm, NMOS path: l = 7 oscillates after that step at ss_cold, l = 5 left review_r12_settling at 484 ns
XRZN OUT COMPN VSS sky130_fd_pr__res_high_po w=1 l=6
* 4.8 pF; zero near 13 MHz
XCMN COMPN DP1 sky130_fd_pr__cap_mim_m3_1 w=48.99 l=48.99

* gate pass devices, open in test mode and without IBIAS (CUTH high); GP sits 1 V or more above VSS
* and GN 0.8 V or more below VDD, so one device each conducts; W/L 171 gives about 200 Ohm at 1 V of Vsg (by hand), a pole
* near 250 MHz with MPOUT's gate
XMPPASS GATEP CUTH GP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=10.4 pd=63 ps=73
XMNPASS GATEN CUTB GN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21

* test mode and off state: output devices held off, regular Vt for pA of leakage in normal operation
XMPCUT GATEP CUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCUT GATEN CUTH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test mode: the fold's output branch to OUT, where a tester holds VDD/2; GP and GN meet there,
* so the class-AB pair carries nothing; 5 um, since 1 um left GP 0.27 V from OUT at tt
XMNREADP GP TESTH OUT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPREADP GP TESTB OUT VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMNREADN GN TESTH OUT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPREADN GN TESTB OUT VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

.ends output
