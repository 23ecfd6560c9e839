* bulrail input-pair tails and sense tails
.subckt tails SN SP SNS SPS VBN VBP VDD VSS

* N tail: 2In, up to 24 uA at 200 uA/V, trim 15, 85 C; W/L = 24 keeps Vdsat under 0.1 V there
* L = 4 for the 1:4 match to the sense tail and for output resistance
XMN03 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=4 nf=16 ad=14 as=15 pd=110 ps=120
* N sense tail: 1.02/4 of MN03, so the N converter replicas carry 2 % more than a quarter
* that offsets their lower tanh(x)/x against the P replicas' and levels gmT between the rails
* 1.05 with the P sense tail at 1.03/4 was less flat and left gmT 3 % low, off the trim's centre
XMN09 SNS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24.5 l=4 nf=4 ad=3.4 as=5.1 pd=27.3 ps=39

* P tail: 2Ip, W/L = 100 for the same Vdsat with the lower hole mobility
XMP03 SP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=4 nf=40 ad=58 as=61 pd=450 ps=470
* P sense tail: ten of MP03's forty fingers, an exact quarter
* the P pair and both kinds of P replica sit in wells at VDD, so they share one slope factor
XMP09 SPS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=114 ps=134

.ends tails
