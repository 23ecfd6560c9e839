* bulrail class-AB control
.subckt classab GP GN BAB VDD VSS

* Floating class-AB control between GP and GN (Monticelli type, as in Hogervorst's compact amplifier).
* Translinear loops: Vsg(MPOUT) + Vsg(MPCLASS) = Vsg(MPOUTBIAS) + Vsg(MPABBIAS) and
* Vgs(MNOUT) + Vgs(MNCLASS) = Vgs(MNOUTBIAS) + Vgs(MNABBIAS); replicas at 1/24 of the output
* devices and 2.5 uA give Iq = 24 x 2.5 uA plus the Vds gain of the output pair, about 80 uA at tt
* (1/18 left MPOUT's Vsg 0.23 V at ff_hot with OUT at 0.05 V, short of the fold's PMOS headroom)

* BAB reference, 5 uA from cell bias; L = 4 for output resistance of the 2.5 uA copies
XMPBIAS BAB BAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=8 pd=16.6 ps=34
XMPFEED1 CLASSN BAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=4 as=4 pd=17 ps=17
XMPFEED2 SINKREF BAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=4 as=4 pd=17 ps=17

* long-L sink for the PMOS stack; CLASSP swings 0.15 V (ss_cold) to 1.2 V (ff_hot),
* a short-L sink there moved Iq by a factor of two across corners
XMNREF SINKREF SINKREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=4 as=4 pd=17 ps=17
XMNSINK CLASSP SINKREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=4 as=4 pd=17 ps=17

* NMOS stack: quarter of MNCLASS over 1/24 of MNOUT (one 6 um finger)
XMNABBIAS CLASSN CLASSN CLASSNLOW VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=2.5 as=2.5 pd=11 ps=11
XMNOUTBIAS CLASSNLOW CLASSNLOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 nf=1 ad=3 as=3 pd=13 ps=13

* PMOS stack: 1/24 of MPOUT (two 12 um fingers) under a quarter of MPCLASS
XMPOUTBIAS CLASSPHIGH CLASSPHIGH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=12 pd=24.6 ps=49.5
XMPABBIAS CLASSP CLASSP CLASSPHIGH VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=5 as=5 pd=21 ps=21

* class-AB pair, 10 uA each by design, sharing the output-branch current (about 21 uA)
* lvt: the stacks fit in 1.62 V at ss_cold; L = 2 so their Vds (0.5 to 1.2 V) barely moves Iq
* their sources sit at the same potential as the replica sources above (no body-effect error)
XMPCLASS GN CLASSP GP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=12.9 pd=41.2 ps=62.6
XMNCLASS GP CLASSN GN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=6.45 pd=21.2 ps=32.6

.ends classab
