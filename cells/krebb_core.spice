* krebb_core: monitor lines, their bias and arbiter in one deep n-well
.subckt krebb_core MON_GO MON_NSLOW MON_DONE IBIAS VDD VSS VPW VNW

* shared input buffer
Xbuffer1n go_b MON_GO VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
Xbuffer1p go_b MON_GO VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ minimum, balanced
Xbuffer2n go go_b VSS VPW sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ drives both line inputs
Xbuffer2p go go_b VDD VNW sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ drives both line inputs

* lines and bias
Xbias IBIAS vbp1 vbp2 VDD VSS krebb_monbias
Xnline go nout IBIAS VDD VSS VPW VNW krebb_nline
Xpline go pout vbp1 vbp2 VDD VSS VPW VNW krebb_pline

* arbiter, N-line on A
Xarbiter nout pout nfirst MON_NSLOW VDD VSS VPW VNW krebb_arbiter

* MON_DONE, either arbiter output
Xdonenora done_b nfirst VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
Xdonenorb done_b MON_NSLOW VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
Xdonenorpa done_stack nfirst VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ series pair
Xdonenorpb done_b MON_NSLOW done_stack VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ series pair
Xdoneinvn MON_DONE done_b VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
Xdoneinvp MON_DONE done_b VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ minimum
.ends krebb_core
