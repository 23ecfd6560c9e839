* bulrail tail-current sense mirrors
.subckt gm_sense DNS DPS SNR SPR DYN VDD VSS

* N side: the sense pair draws In/2 from DNS
* lvt diode in weak inversion keeps DNS high for the N sense pair at the top rail
* L = 6, four times the area (both sense diodes): L = 3 left a mismatch sample 8.3 % off flat after trim
XMP12 DNS DNS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=6 nf=30 ad=44 as=48 pd=340 ps=360
XMP13 NR DNS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=6 nf=30 ad=44 as=48 pd=340 ps=360
* strong inversion, long L, for a 0.5 % mirror; fingers set the 2:2:1 ratio
XMN14 NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.3 as=3.5 pd=18 ps=26
XMN18 SNR NR VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.3 as=3.5 pd=18 ps=26
* In/4 out of DYN
XMN15 DYN NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.3 as=2.3 pd=9 ps=9

* P side: the sense pair pushes Ip/2 into DPS
XMN12 DPS DPS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=6 nf=16 ad=24 as=26 pd=180 ps=200
XMN13 PR DPS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=6 nf=16 ad=24 as=26 pd=180 ps=200
* W/L = 9 at L = 4 gives about 0.15 V of overdrive at the largest current
XMP14 PR PR VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=4 nf=4 ad=5.2 as=7 pd=40 ps=52
XMP18 SPR PR VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=4 nf=4 ad=5.2 as=7 pd=40 ps=52
* Ip/4 into DYN
XMP15 DYN PR VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=4 nf=2 ad=2.6 as=4 pd=20 ps=28

.ends gm_sense
