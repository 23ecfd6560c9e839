* bulrail comparator summing stage and tail control
.subckt comp_sum O1 O2 P PC VBN VBP IB REN0 REN1 VDD VSS

* unit reference, 2.5 uA sunk from IB
XMP50 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9

* range switches for the PMOS units
XMN52 REN0B REN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMP52 REN0B REN0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMN53 REN1B REN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMP53 REN1B REN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* sink reference: 2 Ib + one unit (5, 7 or 9 units), switched here and not at the sinks
XMR1 NS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMR2 NS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMR3 NS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMR4 NS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMR5 NS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMR6 KR6 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMR7 KR7 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMR8 KR8 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMR9 KR9 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMR10 NS REN0B KR6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMR11 NS REN0B KR7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMR12 NS REN1B KR8 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMR13 NS REN1B KR9 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMNS NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=20 nf=10 ad=17.4 as=21.8 pd=136 ps=165

* O1, O2 sinks: one device each, so their mismatch is the same share of Ib at every range
* W/L = 6 keeps O1 in saturation at 22.5 uA; 2400 um2 at the kit's longest L (0.07 mV sigma(Vt))
* because 16 nA of sink error moves gmT 1 %: the comparator's output current per volt is only about 1/Rref
XS1 O1 NS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=20 nf=10 ad=17.4 as=21.8 pd=136 ps=165
XS2 O2 NS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=20 nf=10 ad=17.4 as=21.8 pd=136 ps=165

* cascodes hold O1 and O2 near 0.33 V, below the comparator's sources
XMC1 X1 VC O1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMC2 P VC O2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.3 as=2.3 pd=9 ps=9
* cascode bias: a narrow long diode sits 0.33 V above the cascodes' Vgs
XMP54 VC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMN54 VC VC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* mirror load; P is the loop's dominant node
* its current is the same at every range, so its share of gmT mismatch is 1.5 times larger at
* 100 uA/V; L = 20 at W = 16 lowers its gm at that current and so its share (L = 8: 1.04 % a device
* at 150 uA/V, 1.59 % at 100, make sensitivity at tt); gm loop margin 56.9 deg at ff_hot (52.9 with L = 8)
XML1 X1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 nf=2 ad=2.32 as=8 pd=16.6 ps=34
XML2 P X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 nf=2 ad=2.32 as=8 pd=16.6 ps=34
* Cgm to VDD, since MP25 reads P against VDD; 16 pF for 57 deg at ff_hot, 100 uA/V, trim 2, where the
* crossover sits nearest the sense diodes' pole
XCGM VDD P sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4

* tail control: MP25 steers the clamp current against a replica of P's balance level
* the clamp is Ib, so the tails can never exceed 4 Ib
XMQ1 Q IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMQ2 Q IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMQ3 KQ3 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMQ4 KQ4 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9
XMQ5 Q REN0B KQ3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMQ6 Q REN1B KQ4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMP25 VBN PC Q Q sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=4.4 pd=23 ps=31
XMP25B VSS X1 Q Q sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=4.4 pd=23 ps=31

* VBN: a quarter of the N tail, so each tail carries four times MP25's current
XMVN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.5 as=5.2 pd=28 ps=40
* VBP: the same current into a quarter of the P tail
XMVN2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.5 as=5.2 pd=28 ps=40
XMVP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=115 ps=135

.ends comp_sum
