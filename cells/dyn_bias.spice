* bulrail dynamic bias of the converter
.subckt dyn_bias A B DYN IB REN0 REN1 VDD VSS

* Ib units: one 2.5 uA unit sunk from IB by the bias cell
* lvt keeps IB above 0.6 V at ss_cold for the sink in cell bias
XMP30 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMP31 NU IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN30 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9

* Ib out of DYN: two units always, a third with REN0, a fourth with REN1
XMN31 DYN NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN32 DYN NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN33 K3 NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN34 K4 NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
* switches double as cascodes: gate at VDD when on
XMN35 DYN REN0 K3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN36 DYN REN1 K4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6

* DYN diode carries Ib + In/4 - Ip/4
* lvt, 1200 um2 at the kit's longest L, 0.33 V of overdrive: 0.2 % between MS1 and MS2, DYN above 0.6 V
* at ss_cold
XMPDY DYN DYN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 nf=10 ad=8.7 as=10.9 pd=69 ps=84
XMS1 A DYN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 nf=10 ad=8.7 as=10.9 pd=69 ps=84
XMS2 B DYN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 nf=10 ad=8.7 as=10.9 pd=69 ps=84

.ends dyn_bias
