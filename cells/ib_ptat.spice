* bulrail loop bias current
.subckt ib_ptat BSUM BDYN BCOMP OFFH VDD VSS

* Ib = n Ut ln(4) / R, with R the same res_high_po as Rref: gmf Rref and so V_AB / (n Ut)
* stay fixed over temperature and resistor corner, where a copy of IBIAS let V_AB fall hot
* 2.5 uA at tt and 27 C; every output is one unit sunk from a pfet diode of the loop cells

* core: 1:4 nfet pair in weak inversion, pfet 1:1 mirror on top
XMNA core_gate core_gate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.2 pd=46 ps=58
XMNB1 core_tail core_gate core_source VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.2 pd=46 ps=58
XMNB2 core_tail core_gate core_source VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.2 pd=46 ps=58
XMNB3 core_tail core_gate core_source VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.2 pd=46 ps=58
XMNB4 core_tail core_gate core_source VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.2 pd=46 ps=58
* 81 um at w = 1.41, about 18.6 kOhm: 2.5 uA at tt and 27 C (n Ut ln 4 near 47 mV)
XRCORE core_source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=81
* strong-inversion mirror, L = 8 for output resistance
XMPA core_gate core_tail VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB core_tail core_tail VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up: with the core off, start_gate sits high and pulls current out of core_tail
* once the core runs, core_gate pulls start_gate low and the injector is off
* the pull-up gives 0.4 to 2 uA over the corners; the pull-down, twice MNA, sinks twice the core
* the injector returns to VSS: tied to core_gate it held both gates together in a stuck state
* the pull-up's gate is OFFH, low whenever IBIAS is present, so it draws nothing without bias
XMSU1 start_gate OFFH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU2 start_gate core_gate VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=13 pd=90 ps=100
XMSU3 core_tail start_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs: the core current through a pfet copy into an nfet diode, then one sink a loop cell
XMPOUT out_gate core_tail VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNOUT out_gate out_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNSUM BSUM out_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDYN BDYN out_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCOMP BCOMP out_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off without IBIAS: start-up held low and the core's nfet gates pulled to VSS, which stops a running
* core too; L = 1 for pA of leakage into core_gate in normal operation
XMSUOFF start_gate OFFH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCOREOFF core_gate OFFH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends ib_ptat
