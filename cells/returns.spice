* bulrail pair-current returns
.subckt returns VBN VBP DN1 DN2 DP1 DP2 INP INN VDD VSS

* Each pair's DC drain current returned to its folding nodes, so the fold's branches carry the fold
* sources' 25 uA at every common mode: where one pair turns off, the gm loop moves the share between
* the tails for every 10 mV of common mode, and without the returns that move reached DN1 and DP1,
* where the Miller capacitors sit (8 to 10 uV at OUT, 0.1 % settling 1023 ns at ff_hot, VDD-0.1 V).
* Copies from the tails' own gates through 1:1 mirrors, so a copy follows its tail within a few
* nanoseconds; each copy runs through a half-scale replica of its pair, so it turns off where its
* tail does (a copy that ran on at the rail added its 7 to 12 uA to the fold there).

* N side: half of MN03, the same 6 um fingers and L, In into DN1 and into DN2
XMNCOPY NX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 nf=8 ad=7 as=7.5 pd=55 ps=60
* lvt W/L 100 at L = 1: the copy follows SN's fast moves, and L = 2 lagged them (0.1 % settling
* 453 ns at tt, 0.3 V, against 291); saturated at VDD-DN near 0.13 V (ff_hot)
XMPCOPYD NCOPY NCOPY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=16 pd=106 ps=116
XMPCOPY1 DN1 NCOPY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=16 pd=106 ps=116
XMPCOPY2 DN2 NCOPY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=16 pd=106 ps=116

* P side: half of MP03, the same 10 um fingers and L, Ip out of DP1 and out of DP2
XMPCOPYP PX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=4 nf=20 ad=29 as=32 pd=220 ps=240
* W/L 67 over 10 kOhm: gm R about 1.7 at 7.5 uA quiets them 2.7 times; 0.08 V at 0.05 V of common
* mode and 150 uA/V; four times the area (a slower PCOPY) gave 588 ns of 0.1 % settling at tt
XMNCOPYD PCOPY PCOPY CS0 VSS sky130_fd_pr__nfet_01v8 w=100 l=1.5 nf=10 ad=14.5 as=16 pd=106 ps=116
XMNCOPY1 DP1 PCOPY CS1 VSS sky130_fd_pr__nfet_01v8 w=100 l=1.5 nf=10 ad=14.5 as=16 pd=106 ps=116
XMNCOPY2 DP2 PCOPY CS2 VSS sky130_fd_pr__nfet_01v8 w=100 l=1.5 nf=10 ad=14.5 as=16 pd=106 ps=116

* replicas at the pairs' density (half the width for half the current), between copy and mirror:
* the N copy's drain NX sits where SN does, so the copy starves with the N tail at the bottom rail
* (body at NX, an isolated p-well as the N pair's); the P replicas' n-well at VDD as the P pair's
XMNREP1 NCOPY INP NX NX sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=19 pd=133 ps=144
XMNREP2 NCOPY INN NX NX sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=19 pd=133 ps=144
XMPREP1 PCOPY INP PX VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=24 ad=70 as=71 pd=530 ps=540
XMPREP2 PCOPY INN PX VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=24 ad=70 as=71 pd=530 ps=540

* copy degeneration
XRCOPYD CS0 VSS VSS sky130_fd_pr__res_high_po w=2 l=60
XRCOPY1 CS1 VSS VSS sky130_fd_pr__res_high_po w=2 l=60
XRCOPY2 CS2 VSS VSS sky130_fd_pr__res_high_po w=2 l=60

.ends returns
