* bulrail pair-current returns
.subckt returns VBN VBP DN1 DN2 DP1 DP2 VDD VSS

* Each pair's DC drain current returned to its folding nodes, so the fold's branches carry the fold
* sources' 25 uA at every common mode: where one pair turns off, the gm loop moves the share between
* the tails for every 10 mV of common mode, and without the returns that move reached DN1 and DP1,
* where the Miller capacitors sit (8 to 10 uV at OUT, 0.1 % settling 1023 ns at ff_hot, VDD-0.1 V).
* Copies from the tails' own gates through 1:1 mirrors, so a copy follows its tail within a few
* nanoseconds; where a pair is off at a rail its copy still runs (see the design failures document).

* N side: half of MN03, the same 6 um fingers and L, In into DN1 and into DN2
XMNCOPY NCOPY VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 nf=8 ad=7 as=7.5 pd=55 ps=60
XMPCOPYD NCOPY NCOPY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=10 ad=29 as=32 pd=206 ps=226
* lvt W/L 100: weak inversion at In, saturated at VDD-DN near 0.13 V (ff_hot); a 1:4 mirror's pole
* near 1.6 MHz left the copy behind the tail
XMPCOPY1 DN1 NCOPY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=10 ad=29 as=32 pd=206 ps=226
XMPCOPY2 DN2 NCOPY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=10 ad=29 as=32 pd=206 ps=226

* P side: half of MP03, the same 10 um fingers and L, Ip out of DP1 and out of DP2
XMPCOPYP PCOPY VBP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=4 nf=20 ad=29 as=32 pd=220 ps=240
XMNCOPYD PCOPY PCOPY VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10 ad=21.8 as=24 pd=156 ps=172
* W/L 150 as the fold mirror's density, saturated at DP
XMNCOPY1 DP1 PCOPY VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10 ad=21.8 as=24 pd=156 ps=172
XMNCOPY2 DP2 PCOPY VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10 ad=21.8 as=24 pd=156 ps=172

.ends returns
