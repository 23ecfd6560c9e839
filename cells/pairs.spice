* bulrail input pairs and their replicas
.subckt pairs INP INN DN1 DN2 DP1 DP2 SN SP SNS DNS SPS DPS A B SNR SPR VDD VSS

* N input pair, isolated p-well tied to SN
* 240 um2 a device keeps sigma(Vt) at 0.35 mV; W/L = 240 holds weak inversion up to 12 uA a device
XMN01 DN1 INP SN SN sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24 ad=35 as=38 pd=266 ps=288
XMN02 DN2 INN SN SN sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24 ad=35 as=38 pd=266 ps=288

* P input pair, n-well at VDD
* 960 um2 a device for 0.35 mV sigma(Vt) (10.9 mV um); W/L = 960 for the weakest inversion this area allows
* back bias lifts Vsg at 0.05 V by 0.23 V (tt) to 0.27 V (ff_hot_reshigh): room under SP for DP and the fold mirror
XMP01 DP1 INP SP VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=48 ad=139 as=142 pd=1060 ps=1080
XMP02 DP2 INN SP VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=48 ad=139 as=142 pd=1060 ps=1080

* sense replicas, quarter scale, drains tied so only the tail current remains
* same finger width and length as the pairs, so the 1:4 ratio is a finger count
* P replicas in an n-well at VDD, as their pair: the same back bias, so the same slope factor
XMNS1 DNS INP SNS SNS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=70 ps=90
XMNS2 DNS INN SNS SNS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=70 ps=90
XMPS1 DPS INP SPS VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=35 as=38 pd=266 ps=288
XMPS2 DPS INN SPS VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=35 as=38 pd=266 ps=288

* converter replicas MN19/20, MP19/20: quarter scale, diode-connected between A and B
* MP19/20 in an n-well at VDD: at SPR their Vsg, and so their Vsd, fell to 37 mV (1.2 Ut) at ff, 85 C,
* 100 uA/V, out of saturation; the back bias of VDD - SPR lifts it to 0.23 V there
XMN19 A A SNR SNR sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=70 ps=90
XMN20 B B SNR SNR sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=70 ps=90
XMP19 A A SPR VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=35 as=38 pd=266 ps=288
XMP20 B B SPR VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=35 as=38 pd=266 ps=288

.ends pairs
