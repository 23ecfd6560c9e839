* bulrail test-mode control
.subckt testmode TEST TESTH TESTB VDD VSS

* weak keeper: an open TEST pin stays low, so the amplifier starts in normal operation; a tester
* overdrives it with at most 12 uA (tt, TEST at 0.73 V), and it lets go once TESTB falls
XMKEEP TEST TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* two inverters, minimum size for a static pin: TESTB low and TESTH high in test mode
XMNINV1 TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPINV1 TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNINV2 TESTH TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPINV2 TESTH TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends testmode
