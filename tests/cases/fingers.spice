* two devices of two fingers each, one finger written source first, two dummies, a dummy resistor
* and parallel capacitances, in the form Magic's extraction writes
.subckt fingers A B G1 G2 VSS
X0 A G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=1
X1 VSS G1 A VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=8 as=4 ps=10 w=10 l=1
X2 B G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1
X3 B G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=1
X5 A A A VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=1
X6 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=8.85
X7 A B VSS sky130_fd_pr__res_high_po_1p41 l=8.85
C0 A VSS 1e-15
C1 VSS A 2e-15
C2 A B 3e-16
.ends
