* bulrail fold resistor array
.subckt fold_res MS1 MS2 RB0 RB1 RB2 RB3 VSS

* One res_high_po array for the fold, drawn together so the bias resistors track the mirror's.
* Listed after every other cell so the earlier devices keep their mismatch draws.

* mirror degeneration: 6.5 kOhm, 0.14 V at 22 uA; gm R about 3.4 cuts the mirror devices' noise
* current 4.4 times; the room is the P pair's, since its n-well went to VDD
* 314 um2 each for 0.12 % sigma
XRMIRROR1 MS1 VSS VSS sky130_fd_pr__res_high_po w=4 l=78.5
XRMIRROR2 MS2 VSS VSS sky130_fd_pr__res_high_po w=4 l=78.5

* cascode-bias and replica stacks: 59 kOhm at 2.5 uA each, the mirror's drop at a ninth of its current
XRBIAS0 RB0 VSS VSS sky130_fd_pr__res_high_po w=1 l=179
XRBIAS1 RB1 VSS VSS sky130_fd_pr__res_high_po w=1 l=179
XRBIAS2 RB2 VSS VSS sky130_fd_pr__res_high_po w=1 l=179
XRBIAS3 RB3 VSS VSS sky130_fd_pr__res_high_po w=1 l=179

.ends fold_res
