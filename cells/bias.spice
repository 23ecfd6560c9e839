* bulrail bias distribution
.subckt bias IBIAS BFOLD BAB VDD VSS

* unit cell: 2.5 uA in a bottom nfet 4/8 under a cascode nfet 2/1; every output is whole units
* bottom 4/8: moderate inversion, 32 um2 against mismatch; Vds held near 0.25 V by the cascode
* cascodes hold 0.1 % over 0.5 V to 1.4 V at every corner (a plain L = 4 mirror moves 4 %)

* input: four units, bottom gates on IBIAS above their cascodes, so the pin sits one Vgs above VSS
XMBIN1 input_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCIN1 IBIAS cascode_gate input_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBIN2 input_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCIN2 IBIAS cascode_gate input_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBIN3 input_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCIN3 IBIAS cascode_gate input_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBIN4 input_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCIN4 IBIAS cascode_gate input_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BFOLD 10 uA
XMBFOLD1 fold_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCFOLD1 BFOLD cascode_gate fold_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBFOLD2 fold_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCFOLD2 BFOLD cascode_gate fold_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBFOLD3 fold_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCFOLD3 BFOLD cascode_gate fold_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBFOLD4 fold_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCFOLD4 BFOLD cascode_gate fold_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BAB 5 uA
XMBAB1 ab_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCAB1 BAB cascode_gate ab_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBAB2 ab_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCAB2 BAB cascode_gate ab_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias: one plain unit through a pfet 1:1 mirror into a long, narrow diode
* the diode's W/L of 1/8 against the cascode's 2 puts VCASC a Vds of about 0.25 V above a cascode Vgs
* the plain unit needs no cascode bias, so the branch starts from IBIAS alone
XMBCAS mirror_gate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD mirror_gate mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM cascode_gate mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD cascode_gate cascode_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends bias
