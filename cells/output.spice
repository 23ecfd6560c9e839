* bulrail output stage
.subckt output GP GN OUT TESTH TESTB CUTH CUTB VDD VSS

* output PMOS: lvt, since a regular pfet (Vt near 1 V) leaves no room for the class-AB at 1.62 V
* W/L 576, Vdsat 95 mV at tt (110 mV ff_hot) at Iq + 16 uA; L = 1 and no more width keep Vsg up,
* which sets the fold's PMOS headroom at ff_hot (Vsg 0.27 V there with OUT at 0.05 V)
XMPOUT OUT GATEP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=576 l=1 nf=36 ad=83.5 as=94.9 pd=586 ps=620

* output NMOS: lvt for the class-AB stack at ss_cold; W/L 192, Vdsat 66 mV at Iq + 16 uA
XMNOUT OUT GATEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=0.75 nf=18 ad=20.9 as=26.6 pd=149 ps=167

* Miller compensation, 3.2 pF to GP and to GN, ahead of the gate pass devices (6.4 pF with gmT
* 150 uA/V: UGF 3.7 MHz ideal); 4 pF left the follower at 1.77 MHz at ff_hot_reshigh; 3.2 pF gives
* 2.16 MHz there at VDD-0.1 V and keeps 61.2 deg of margin at worst (ff_hot, VDD/2, 200 uA/V; clean-clone
* run of commit 345bb7c)
* 2.9 k nulling resistors: the zero lands near 20 MHz in the left half plane; more lifts the
* loop gain above the UGF to gmT x R/2 and eats the gain margin
XRZP OUT COMPP VSS sky130_fd_pr__res_high_po w=1 l=8
XCMP COMPP GP sky130_fd_pr__cap_mim_m3_1 w=39.9 l=39.9
XRZN OUT COMPN VSS sky130_fd_pr__res_high_po w=1 l=8
XCMN COMPN GN sky130_fd_pr__cap_mim_m3_1 w=39.9 l=39.9

* gate pass devices, open in test mode; GP sits 1 V or more above VSS and GN 0.8 V or more
* below VDD, so one device each conducts; W/L 171 gives about 200 Ohm at 1 V of Vsg (by hand), a pole
* near 250 MHz with MPOUT's gate
XMPPASS GATEP CUTH GP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=10.4 pd=63 ps=73
XMNPASS GATEN CUTB GN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21

* test mode: output devices held off, regular Vt for pA of leakage in normal operation
XMPCUT GATEP CUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCUT GATEN CUTH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test mode: the fold's output branch to OUT, where a tester holds VDD/2; GP and GN meet there,
* so the class-AB pair carries nothing; 5 um, since 1 um left GP 0.27 V from OUT at tt
XMNREADP GP TESTH OUT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPREADP GP TESTB OUT VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMNREADN GN TESTH OUT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPREADN GN TESTB OUT VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

.ends output
