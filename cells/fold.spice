* bulrail fold
.subckt fold DN1 DN2 DP1 DP2 GP GN BFOLD TESTH TESTB MS1 MS2 RB0 RB1 RB2 RB3 VDD VSS

* Folded-cascode summing stage. Branch 2 (DN1, DP1) is the output branch: PMOS cascode drain GP,
* NMOS cascode drain GN, class-AB control between them (cell classab). Branch 1 (DN2, DP2) carries
* the floating current source between FLOATTOP and MIRRORGATE and the diode of the NMOS mirror.
* INP up: MN01 draws more from DN1 and MP01 gives less into DP1, so GP and GN fall and OUT rises.

* BFOLD reference: 10 uA from cell bias, 2 of the 5 units of a fold source (same finger, same L)
XMPREF BFOLD BFOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 ad=46.4 as=60.6 pd=325 ps=366

* fold sources: 25 uA a branch, 1.5 x 12 uA worst pair drain plus margin
* lvt for the BFOLD level at 1.62 V; W/L 400 keeps Vdsat at 70 mV (84 mV ff_hot)
* 1600 um2 a device for 0.27 mV sigma(Vt); no degeneration: VDD-GP is only 0.27 V at ff_hot, 0.05 V
XMPSOURCE1 DN2 BFOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=2 nf=40 ad=116 as=130 pd=812 ps=853
XMPSOURCE2 DN1 BFOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=2 nf=40 ad=116 as=130 pd=812 ps=853

* PMOS cascodes: regular pfet for gm/gds 80 (lvt gives 15); W/L 960 for 60 mV Vdsat at ff_hot
* L = 0.5 keeps the gate capacitance on DN small (pole far above the UGF)
XMPCASCODE1 FLOATTOP CASP DN2 VDD sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=24 ad=69.6 as=83.8 pd=487 ps=528
XMPCASCODE2 GP CASP DN1 VDD sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=24 ad=69.6 as=83.8 pd=487 ps=528

* floating current source of branch 1, copies of the class-AB pair biased by their own stacks
* 10 uA each; FLOATTOP sits near GP and MIRRORGATE near GN, so both branches see the same drops
XMPFLOAT MIRRORGATE FLOATP FLOATTOP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=12.9 pd=41.2 ps=62.6
XMNFLOAT FLOATTOP FLOATN MIRRORGATE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=6.45 pd=21.2 ps=32.6

* NMOS cascodes: W/L 160, Vdsat 55 mV; GN sits only 0.45 V up at ff_hot
XMNCASCODE1 MIRRORGATE CASN DP2 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=18.7 pd=82.3 ps=104
XMNCASCODE2 GN CASN DP1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=18.7 pd=82.3 ps=104

* NMOS mirror, diode taken at the cascode drain (low-voltage cascoded mirror), degenerated
* carries about 22 uA; its 1/f noise was 94 % of the in-band input noise (design review R14)
* W/L 600 in weak inversion, gm about 3.6 gmT, so its source resistors (cell fold_res) do the quieting;
* with them MIRRORGATE's impedance is about (1 + gm R)/gm, so area costs margin: L = 1.5 and 1.25 over
* 4.5 kOhm settled in 455 and 320 ns (tt, VDD-0.1 V), L = 1 over 6.5 kOhm in 339
XMNMIRROR1 DP2 MIRRORGATE MS2 VSS sky130_fd_pr__nfet_01v8 w=600 l=1 nf=30 ad=87 as=101 pd=609 ps=650
XMNMIRROR2 DP1 MIRRORGATE MS1 VSS sky130_fd_pr__nfet_01v8 w=600 l=1 nf=30 ad=87 as=101 pd=609 ps=650
* sources MS1, MS2 on the resistor array (cell fold_res)

* bias sources, 2.5 uA each (one quarter unit of the fold source)
XMPBIAS1 CASN BFOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=11.6 as=25.8 pd=81.2 ps=123
XMPBIAS2 FLOATN BFOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=11.6 as=25.8 pd=81.2 ps=123

* NMOS cascode bias: self-cascode, a diode at the cascode current density over a narrow device on
* the same gate in its linear region, over a resistor that drops what the mirror's resistors drop
* (nine times the resistance at a ninth of the current, RB0 to RB3 in cell fold_res), so DP follows
* the resistor corner; the triode device adds the mirror's Vds (about 0.1 V), which follows its Vdsat
* over temperature
XMNCASBIAS CASN CASN CASNLOW VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=5 as=5 pd=21 ps=21
* test mode: the low devices' sources switch from the normal W to a quarter of it (W/L 2 against 19
* for the PMOS), which lifts DP from 0.24 to 0.28 V at tt, 27 C (0.18 V before the mirror was degenerated)
* and VDD-DN to 0.23 V; more spread the reading over corners. The switches sit in the sources, where
* 47 Ohm in series with 23 kOhm of triode moves DP by 0.1 mV; switched gates slowed every
* operating point by half again.
* W/L 2.3: the mirror's Vds 95 to 107 mV at tt, 200 uA/V, over its 6.5 kOhm
XMNCASLOW CASNLOW CASN SWN0 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1 nf=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMNCASLOWS SWN0 TESTB RB0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMNCASLOWT CASNLOW CASN SWT0 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMNCASLOWTS SWT0 TESTH RB0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* sinks for the PMOS stacks, copies of the NMOS cascode bias with its resistor
XMNSINK1 CASP CASN SINK1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=5 as=5 pd=21 ps=21
XMNSINKLOW1 SINK1 CASN SWN1 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1 nf=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMNSINKLOW1S SWN1 TESTB RB1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMNSINKLOW1T SINK1 CASN SWT1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMNSINKLOW1TS SWT1 TESTH RB1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMNSINK2 FLOATP CASN SINK2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=5 as=5 pd=21 ps=21
XMNSINKLOW2 SINK2 CASN SWN2 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1 nf=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMNSINKLOW2S SWN2 TESTB RB2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMNSINKLOW2T SINK2 CASN SWT2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMNSINKLOW2TS SWT2 TESTH RB2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PMOS cascode bias: self-cascode as for the NMOS cascodes; VDD-DN splits the 0.27 V that MPOUT's
* Vsg leaves at ff_hot, 0.05 V between the sources and the cascodes, about 52 mV over Vdsat each
XMPCASHIGH CASPHIGH CASP SWP0 VDD sky130_fd_pr__pfet_01v8 w=19 l=1 nf=2 ad=2.76 as=5.5 pd=19.6 ps=32
XMPCASHIGHS SWP0 TESTH VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPCASHIGHT CASPHIGH CASP SWPT VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPCASHIGHTS SWPT TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPCASBIAS CASP CASP CASPHIGH VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=3 ad=11.6 as=15.8 pd=81.2 ps=81.6

* floating source NMOS stack: mirror replica (density and resistor drop of the mirror) under a quarter
* of MNFLOAT
XMNFLOATBIAS FLOATN FLOATN FLOATNLOW VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=2.5 as=2.5 pd=11 ps=11
XMNMIRRORBIAS FLOATNLOW FLOATNLOW RB3 VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=3 ad=11.6 as=15.8 pd=81.2 ps=81.6

* floating source PMOS stack: output PMOS replica (1/24, as in classab) over a quarter of MPFLOAT
XMPOUTBIAS FLOATPHIGH FLOATPHIGH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=12 pd=24.6 ps=49.5
XMPFLOATBIAS FLOATP FLOATP FLOATPHIGH VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=5 as=5 pd=21 ps=21

.ends fold
