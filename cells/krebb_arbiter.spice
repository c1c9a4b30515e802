* krebb_arbiter: NAND2 SR latch arbiter with metastability filter
.subckt krebb_arbiter A B AFIRST BFIRST VDD VSS VPB VNB

* latch, A half
* The input NMOS is strong against its PMOS, so the trip point follows the NMOS. With the
* 70 to 80 ps edges of krebb_inbuf a millivolt of trip point is well under a picosecond, so the
* input pair is sized for the arbiter's power rather than its offset. The input PMOS stays
* small because its channel charge is drawn from VDD on every reset.
XPA latch_a A VDD VNB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ small and short: its channel charge comes from VDD at every reset
XNA latch_a A stack_a VPB sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ sets the trip point; 1.3 ps offset sigma at 100 ps edges
* Feedback pair. With both inputs high the latch regenerates through the PMOS alone, and at
* 1.4 V and 0 C, where Vtn + |Vtp| is close to VDD, a 0.42 um PMOS left it undecided for
* over 10 ns. The NMOS is kept off minimum length for matching.
XPFA latch_a latch_b VDD VNB sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ wide enough for latch gain at 1.4 V, 0 C
XNFA stack_a latch_b VSS VPB sky130_fd_pr__nfet_01v8 W=1 L=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ L = 0.3: its mismatch counts near balance

* latch, B half, a mirror of the A half
XPB latch_b B VDD VNB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ mirror of XPA
XNB latch_b B stack_b VPB sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ mirror of XNA
XPFB latch_b latch_a VDD VNB sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ mirror of XPFA
XNFB stack_b latch_a VSS VPB sky130_fd_pr__nfet_01v8 W=1 L=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ mirror of XNFA

* metastability filter, minimum size for one small gate load
* Each output PMOS takes its source from the opposite latch node, so it conducts only once the
* two nodes are a PMOS threshold apart and a balanced latch keeps both outputs low.
XPOA AFIRST latch_a latch_b VNB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum: one small gate load
XNOA AFIRST latch_a VSS VPB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum: one small gate load
XPOB BFIRST latch_b latch_a VNB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum: one small gate load
XNOB BFIRST latch_b VSS VPB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum: one small gate load
.ends
