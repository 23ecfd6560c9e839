* bulrail bias-present detector and off-state control
.subckt biasdet IBIAS TESTH VBN OFFH CUTH CUTB VDD VSS

* Without IBIAS the amplifier is off: output devices cut as in test mode, the tails and ib_ptat held
* off, so OUT is high-impedance and the supply current is leakage. One unit of cell bias (2.5 uA at
* IBIAS 10 uA) against a weak pull-up trips near four times the pull-up's current: 0.85 uA of IBIAS
* at ss_cold to 3.0 uA at ff_hot, so 8 uA keeps 2.7 times the trip level, while IBIAS at 0 leaves the
* unit pA of leakage against at least 0.3 uA. No hysteresis: IBIAS sits far from the trip in use.

* unit: the bias cell's bottom device, no cascode; in triode at the pull-up's current when biased
XMUNIT DET IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up: 0.31 uA at ss_cold, 0.54 at tt, 0.84 at ff_hot; nothing flows once DET sits at VDD
XMPULL DET VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OFFH high and OFFB low without bias; pfets at L = 0.35, since at 0.15 um one leaks about 95 nA at
* ff_hot while off (an nfet 13 pA); the pull-ups of the normal state as strong as the test cell's
XMNINV1 OFFB DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPINV1 OFFB DET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNINV2 OFFH OFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPINV2 OFFH OFFB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cut of the output devices: CUTB = NOR(TESTH, OFFH), CUTH its inverse; a weaker NOR pull-up (L = 1)
* cost a fifth more iterations in the offset bench's operating points, CUTB rising late in gmin stepping
XMNNOR1 CUTB TESTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMNNOR2 CUTB OFFH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPNOR1 NORMID TESTH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPNOR2 CUTB OFFH NORMID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CUTH drives the pass pfet's 170 fF of gate
XMNINV3 CUTH CUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPINV3 CUTH CUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tails held off: VBN to VSS, which leaves VBP's diode without current too; L = 1 for pA of
* leakage into VBN in normal operation
XMNHOLD VBN OFFH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends biasdet
