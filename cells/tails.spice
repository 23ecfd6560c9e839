* bulrail input-pair tails and sense tails
.subckt tails SN SP SNS SPS VBN VBP VDD VSS

* N tail: 2In, up to 24 uA at 200 uA/V, trim 15, 85 C; W/L = 24 keeps Vdsat under 0.1 V there
* L = 4 for the 1:4 match to the sense tail and for output resistance
XMN03 SN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=4 nf=16 ad=14 as=15 pd=110 ps=120
* N sense tail: 1.05/4 of MN03, so the N converter replicas carry 5 % more than a quarter
* that offsets their lower tanh(x)/x against the P replicas' and levels gmT between the rails
XMN09 SNS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=4 ad=3.5 as=5.2 pd=28 ps=40

* P tail: 2Ip, W/L = 100 for the same Vdsat with the lower hole mobility
XMP03 SP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=4 nf=40 ad=58 as=61 pd=450 ps=470
* P sense tail: ten fingers of nine microns, 0.9/4 of MP03
* the P converter replicas' well at VDD lowers their slope factor about 5 %, which made them the
* stronger converter: gmT with the P pair alone fell to 3 % under the middle at tt, 27 C and 11 % at
* ff_hot_reshigh, 85 C; 0.9/4 gives 1.6 % over and 6.6 % under, as flat as before at the hot end
XMP09 SPS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=4 nf=10 ad=13 as=15.6 pd=104 ps=122

.ends tails
