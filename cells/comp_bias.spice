* bulrail comparator bias and PTAT dV
.subckt comp_bias C D GP1 GM1 IB REN0 REN1 VDD VSS

* unit reference, 2.5 uA sunk from IB
XMP40 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9

* Ib reference: two units always, a third with REN0, a fourth with REN1, into one diode
XMP47 NU IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN47 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN48 GB NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN49 GB NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN50 KB3 NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN51 KB4 NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN52 GB REN0 KB3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN53 GB REN1 KB4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMPGB GB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 nf=10 ad=8.7 as=10.9 pd=69 ps=84

* MS3, MS4: one device each, so their mismatch is the same share of Ib at every range and trims out
* 1200 um2 at the kit's longest L and 0.33 V of overdrive: 0.2 % sigma between them
XMS3 C GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 nf=10 ad=8.7 as=10.9 pd=69 ps=84
XMS4 D GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 nf=10 ad=8.7 as=10.9 pd=69 ps=84

* dV source: three units into S, one through each dV diode, one through the level shift
XMP43 S IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMP44 S IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMP45 S IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9

* PTAT dV = n Ut ln 3 between two weak-inversion diodes of the comparator's kind
* ln 3: V_AB near 55 mV; more parts tanh(x)/x of the N and P replicas, less leaves offset too large a share
XMDA GM1 GM1 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=4.4 pd=23 ps=31
XMDB GP1 GP1 S S sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 as=10.2 pd=67 ps=79
XMN43 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.3 as=3.5 pd=18 ps=26
XMP46 NS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
* sinks under the dV diodes: W/L = 2 for 0.1 V of overdrive, the gates sit low at ss_cold
XMN44 GM1 NS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.3 as=3.5 pd=18 ps=26
XMN45 GP1 NS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.3 as=3.5 pd=18 ps=26

* level of S: one replica-like Vgs plus 0.3 V
* A and B follow S, so this centres them between the replica stacks
XRX S T VSS sky130_fd_pr__res_high_po w=0.69 l=250
XMNX T T VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=2 ad=2.2 as=3.3 pd=17 ps=24

.ends comp_bias
