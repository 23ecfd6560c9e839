* bulrail amplifier
.subckt amp VDD VSS INP INN OUT IBIAS TEST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 REN0 REN1

* input pairs and tails
XPAIRS INP INN PDN1 PDN2 PDP1 PDP2 SN SP SNS DNS SPS DPS A B SNR SPR VDD VSS pairs
XTAILS SN SP SNS SPS VBN VBP VDD VSS tails

* zero-volt probes: current into the N drains, out of the P drains
VPN1 DN1 PDN1 0
VPN2 DN2 PDN2 0
VPP1 PDP1 DP1 0
VPP2 PDP2 DP2 0

* signal path
XFOLD DN1 DN2 DP1 DP2 GP GN BFOLD TESTH TESTB MS1 MS2 RB0 RB1 RB2 RB3 VDD VSS fold
XCLASSAB GP GN BAB VDD VSS classab
XOUTPUT GP GN OUT DN1 DP1 TESTH TESTB CUTH CUTB VDD VSS output

* gm-control loop
XSENSE DNS DPS SNR SPR DYN VDD VSS gm_sense
XDYN A B DYN BDYN REN0 REN1 VDD VSS dyn_bias
XCOMP A B C D GP1 GM1 O1 O2 VSS comparator
XCBIAS C D GP1 GM1 BCOMP REN0 REN1 VDD VSS comp_bias
XSUM O1 O2 P PC VBN VBP BSUM REN0 REN1 VDD VSS comp_sum
XRREF C D VSS r1_string1_tap0 r1_string1_tap1 r1_string1_tap2 r1_string1_tap3 r1_string1_tap4 r1_string1_tap5 r1_string1_tap6 r1_string1_tap7 r1_string1_tap8 r1_string1_tap9 r1_string1_tap10 r1_string1_tap11 r1_string1_tap12 r1_string1_tap13 r1_string1_tap14 r1_string1_tap15 r1_string2_tap0 r1_string2_tap1 r1_string2_tap2 r1_string2_tap3 r1_string2_tap4 r1_string2_tap5 r1_string2_tap6 r1_string2_tap7 r1_string2_tap8 r1_string2_tap9 r1_string2_tap10 r1_string2_tap11 r1_string2_tap12 r1_string2_tap13 r1_string2_tap14 r1_string2_tap15 r1_string3_tap0 r1_string3_tap1 r1_string3_tap2 r1_string3_tap3 r1_string3_tap4 r1_string3_tap5 r1_string3_tap6 r1_string3_tap7 r1_string3_tap8 r1_string3_tap9 r1_string3_tap10 r1_string3_tap11 r1_string3_tap12 r1_string3_tap13 r1_string3_tap14 r1_string3_tap15 r1_string4_tap0 r1_string4_tap1 r1_string4_tap2 r1_string4_tap3 r1_string4_tap4 r1_string4_tap5 r1_string4_tap6 r1_string4_tap7 r1_string4_tap8 r1_string4_tap9 r1_string4_tap10 r1_string4_tap11 r1_string4_tap12 r1_string4_tap13 r1_string4_tap14 r1_string4_tap15 r2_string1_tap0 r2_string1_tap1 r2_string1_tap2 r2_string1_tap3 r2_string1_tap4 r2_string1_tap5 r2_string1_tap6 r2_string1_tap7 r2_string1_tap8 r2_string1_tap9 r2_string1_tap10 r2_string1_tap11 r2_string1_tap12 r2_string1_tap13 r2_string1_tap14 r2_string1_tap15 r2_string2_tap0 r2_string2_tap1 r2_string2_tap2 r2_string2_tap3 r2_string2_tap4 r2_string2_tap5 r2_string2_tap6 r2_string2_tap7 r2_string2_tap8 r2_string2_tap9 r2_string2_tap10 r2_string2_tap11 r2_string2_tap12 r2_string2_tap13 r2_string2_tap14 r2_string2_tap15 r2_string3_tap0 r2_string3_tap1 r2_string3_tap2 r2_string3_tap3 r2_string3_tap4 r2_string3_tap5 r2_string3_tap6 r2_string3_tap7 r2_string3_tap8 r2_string3_tap9 r2_string3_tap10 r2_string3_tap11 r2_string3_tap12 r2_string3_tap13 r2_string3_tap14 r2_string3_tap15 r2_string4_tap0 r2_string4_tap1 r2_string4_tap2 r2_string4_tap3 r2_string4_tap4 r2_string4_tap5 r2_string4_tap6 r2_string4_tap7 r2_string4_tap8 r2_string4_tap9 r2_string4_tap10 r2_string4_tap11 r2_string4_tap12 r2_string4_tap13 r2_string4_tap14 r2_string4_tap15 rref
XRTAPS VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 r1_string1_tap0 r1_string1_tap1 r1_string1_tap2 r1_string1_tap3 r1_string1_tap4 r1_string1_tap5 r1_string1_tap6 r1_string1_tap7 r1_string1_tap8 r1_string1_tap9 r1_string1_tap10 r1_string1_tap11 r1_string1_tap12 r1_string1_tap13 r1_string1_tap14 r1_string1_tap15 r1_string2_tap0 r1_string2_tap1 r1_string2_tap2 r1_string2_tap3 r1_string2_tap4 r1_string2_tap5 r1_string2_tap6 r1_string2_tap7 r1_string2_tap8 r1_string2_tap9 r1_string2_tap10 r1_string2_tap11 r1_string2_tap12 r1_string2_tap13 r1_string2_tap14 r1_string2_tap15 r1_string3_tap0 r1_string3_tap1 r1_string3_tap2 r1_string3_tap3 r1_string3_tap4 r1_string3_tap5 r1_string3_tap6 r1_string3_tap7 r1_string3_tap8 r1_string3_tap9 r1_string3_tap10 r1_string3_tap11 r1_string3_tap12 r1_string3_tap13 r1_string3_tap14 r1_string3_tap15 r1_string4_tap0 r1_string4_tap1 r1_string4_tap2 r1_string4_tap3 r1_string4_tap4 r1_string4_tap5 r1_string4_tap6 r1_string4_tap7 r1_string4_tap8 r1_string4_tap9 r1_string4_tap10 r1_string4_tap11 r1_string4_tap12 r1_string4_tap13 r1_string4_tap14 r1_string4_tap15 r2_string1_tap0 r2_string1_tap1 r2_string1_tap2 r2_string1_tap3 r2_string1_tap4 r2_string1_tap5 r2_string1_tap6 r2_string1_tap7 r2_string1_tap8 r2_string1_tap9 r2_string1_tap10 r2_string1_tap11 r2_string1_tap12 r2_string1_tap13 r2_string1_tap14 r2_string1_tap15 r2_string2_tap0 r2_string2_tap1 r2_string2_tap2 r2_string2_tap3 r2_string2_tap4 r2_string2_tap5 r2_string2_tap6 r2_string2_tap7 r2_string2_tap8 r2_string2_tap9 r2_string2_tap10 r2_string2_tap11 r2_string2_tap12 r2_string2_tap13 r2_string2_tap14 r2_string2_tap15 r2_string3_tap0 r2_string3_tap1 r2_string3_tap2 r2_string3_tap3 r2_string3_tap4 r2_string3_tap5 r2_string3_tap6 r2_string3_tap7 r2_string3_tap8 r2_string3_tap9 r2_string3_tap10 r2_string3_tap11 r2_string3_tap12 r2_string3_tap13 r2_string3_tap14 r2_string3_tap15 r2_string4_tap0 r2_string4_tap1 r2_string4_tap2 r2_string4_tap3 r2_string4_tap4 r2_string4_tap5 r2_string4_tap6 r2_string4_tap7 r2_string4_tap8 r2_string4_tap9 r2_string4_tap10 r2_string4_tap11 r2_string4_tap12 r2_string4_tap13 r2_string4_tap14 r2_string4_tap15 rref_taps
* loop probe at the dominant node, where the bench injects
VLOOP P PC 0

* test mode
XTEST TEST TESTH TESTB VDD VSS testmode

* bias
XBIAS IBIAS BFOLD BAB VDD VSS bias
* loop currents proportional to Ut over a res_high_po, as Rref
XIB BSUM BDYN BCOMP OFFH VDD VSS ib_ptat

* off state without IBIAS: output devices cut, tails and loop bias held off
XDET IBIAS TESTH VBN OFFH CUTH CUTB VDD VSS biasdet

* pair currents returned to the folding nodes
XRET VBN VBP DN1 DN2 DP1 DP2 INP INN VDD VSS returns

* the fold's resistor array
XFRES MS1 MS2 RB0 RB1 RB2 RB3 VSS fold_res

* estimated wire loads, 2 fF per 10 um of route between blocks: the drawn leaves (pairs, comparator,
* rref) bring their own wiring and well capacitance from extraction, but no top level is drawn, so the
* routes between blocks keep these estimates
CWA A VSS 20f
CWB B VSS 20f
CWC C VSS 30f
CWD D VSS 30f
CWO1 O1 VSS 15f
CWO2 O2 VSS 15f
CWP PC VSS 10f
CWVBN VBN VSS 40f
CWVBP VBP VSS 40f
CWGP GP VSS 20f
CWGN GN VSS 20f
CWDN1 DN1 VSS 20f
CWDN2 DN2 VSS 20f
CWDP1 DP1 VSS 20f
CWDP2 DP2 VSS 20f
CWOUT OUT VSS 50f
CWINP INP VSS 30f
CWINN INN VSS 30f

.ends amp
