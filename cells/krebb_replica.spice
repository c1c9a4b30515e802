* krebb_replica: critical-path replica, 24 static CMOS stages with bodies on the driven wells

* inverter
.subckt krebb_replica_inv A Y VDD VSS VPW VNW
* L = 0.25 um sets the path delay with small gates and gives more body effect than the
* minimum length. The PMOS is twice as wide for the weaker kit PMOS.
XP Y A VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice the NMOS width for the weaker PMOS
XN Y A VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ L = 0.25: library-like delay, more body effect
.ends

* NAND2, A next to the output
.subckt krebb_replica_nand2 A B Y VDD VSS VPW VNW
* inverter sizes, stack not widened, as in a small library gate
XPA Y A VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ inverter size, as in a small library gate
XPB Y B VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ inverter size
XNA Y A stack VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ stack not widened, as in a small library gate
XNB stack B VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ stack not widened
Cw_stack stack VSS 0.5f
.ends

* NOR2, A next to the output
.subckt krebb_replica_nor2 A B Y VDD VSS VPW VNW
* inverter sizes, stack not widened, as in a small library gate
XPA Y A stack VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ stack not widened, as in a small library gate
XPB stack B VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ stack not widened
XNA Y A VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter size
XNB Y B VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter size
Cw_stack stack VSS 0.5f
.ends

* fan-out load, the input pair of an inverter with its channel tied to the rails
.subckt krebb_replica_load A VDD VSS VPW VNW
* inverter sizes
XP VDD A VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ gate of an inverter-size load
XN VSS A VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ gate of an inverter-size load
.ends

.subckt krebb_replica IN OUT VDD VSS VPW VNW

* Dummy load at the input, so the LAUNCH buffer sees the load that an arbiter input puts on
* the CAPTURE buffer and their delays cancel. The NMOS is narrower than the arbiter's, which
* matched the two rising edges within a few ps at tt and ss with the first stage included.
XDP VDD IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ copy of the arbiter input PMOS
XDN VSS IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ tuned so both buffers see equal loads

* path of INV, NAND2 and NOR2 with two fan-out loads on each stage
* Side inputs sit at their non-controlling levels. Stages alternate falling and rising
* outputs, so each gate type switches with both its NMOS and its PMOS.
X1 IN stage1 VDD VSS VPW VNW krebb_replica_inv
XL1a stage1 VDD VSS VPW VNW krebb_replica_load
XL1b stage1 VDD VSS VPW VNW krebb_replica_load
X2 stage1 VDD stage2 VDD VSS VPW VNW krebb_replica_nand2
XL2a stage2 VDD VSS VPW VNW krebb_replica_load
XL2b stage2 VDD VSS VPW VNW krebb_replica_load
X3 stage2 VSS stage3 VDD VSS VPW VNW krebb_replica_nor2
XL3a stage3 VDD VSS VPW VNW krebb_replica_load
XL3b stage3 VDD VSS VPW VNW krebb_replica_load
X4 stage3 stage4 VDD VSS VPW VNW krebb_replica_inv
XL4a stage4 VDD VSS VPW VNW krebb_replica_load
XL4b stage4 VDD VSS VPW VNW krebb_replica_load
X5 stage4 VDD stage5 VDD VSS VPW VNW krebb_replica_nand2
XL5a stage5 VDD VSS VPW VNW krebb_replica_load
XL5b stage5 VDD VSS VPW VNW krebb_replica_load
X6 stage5 VSS stage6 VDD VSS VPW VNW krebb_replica_nor2
XL6a stage6 VDD VSS VPW VNW krebb_replica_load
XL6b stage6 VDD VSS VPW VNW krebb_replica_load
X7 stage6 stage7 VDD VSS VPW VNW krebb_replica_inv
XL7a stage7 VDD VSS VPW VNW krebb_replica_load
XL7b stage7 VDD VSS VPW VNW krebb_replica_load
X8 stage7 VDD stage8 VDD VSS VPW VNW krebb_replica_nand2
XL8a stage8 VDD VSS VPW VNW krebb_replica_load
XL8b stage8 VDD VSS VPW VNW krebb_replica_load
X9 stage8 VSS stage9 VDD VSS VPW VNW krebb_replica_nor2
XL9a stage9 VDD VSS VPW VNW krebb_replica_load
XL9b stage9 VDD VSS VPW VNW krebb_replica_load
X10 stage9 stage10 VDD VSS VPW VNW krebb_replica_inv
XL10a stage10 VDD VSS VPW VNW krebb_replica_load
XL10b stage10 VDD VSS VPW VNW krebb_replica_load
X11 stage10 VDD stage11 VDD VSS VPW VNW krebb_replica_nand2
XL11a stage11 VDD VSS VPW VNW krebb_replica_load
XL11b stage11 VDD VSS VPW VNW krebb_replica_load
X12 stage11 VSS stage12 VDD VSS VPW VNW krebb_replica_nor2
XL12a stage12 VDD VSS VPW VNW krebb_replica_load
XL12b stage12 VDD VSS VPW VNW krebb_replica_load
X13 stage12 stage13 VDD VSS VPW VNW krebb_replica_inv
XL13a stage13 VDD VSS VPW VNW krebb_replica_load
XL13b stage13 VDD VSS VPW VNW krebb_replica_load
X14 stage13 VDD stage14 VDD VSS VPW VNW krebb_replica_nand2
XL14a stage14 VDD VSS VPW VNW krebb_replica_load
XL14b stage14 VDD VSS VPW VNW krebb_replica_load
X15 stage14 VSS stage15 VDD VSS VPW VNW krebb_replica_nor2
XL15a stage15 VDD VSS VPW VNW krebb_replica_load
XL15b stage15 VDD VSS VPW VNW krebb_replica_load
X16 stage15 stage16 VDD VSS VPW VNW krebb_replica_inv
XL16a stage16 VDD VSS VPW VNW krebb_replica_load
XL16b stage16 VDD VSS VPW VNW krebb_replica_load
X17 stage16 VDD stage17 VDD VSS VPW VNW krebb_replica_nand2
XL17a stage17 VDD VSS VPW VNW krebb_replica_load
XL17b stage17 VDD VSS VPW VNW krebb_replica_load
X18 stage17 VSS stage18 VDD VSS VPW VNW krebb_replica_nor2
XL18a stage18 VDD VSS VPW VNW krebb_replica_load
XL18b stage18 VDD VSS VPW VNW krebb_replica_load
X19 stage18 stage19 VDD VSS VPW VNW krebb_replica_inv
XL19a stage19 VDD VSS VPW VNW krebb_replica_load
XL19b stage19 VDD VSS VPW VNW krebb_replica_load
X20 stage19 VDD stage20 VDD VSS VPW VNW krebb_replica_nand2
XL20a stage20 VDD VSS VPW VNW krebb_replica_load
XL20b stage20 VDD VSS VPW VNW krebb_replica_load
X21 stage20 VSS stage21 VDD VSS VPW VNW krebb_replica_nor2
XL21a stage21 VDD VSS VPW VNW krebb_replica_load
XL21b stage21 VDD VSS VPW VNW krebb_replica_load
X22 stage21 stage22 VDD VSS VPW VNW krebb_replica_inv
XL22a stage22 VDD VSS VPW VNW krebb_replica_load
XL22b stage22 VDD VSS VPW VNW krebb_replica_load
X23 stage22 VDD stage23 VDD VSS VPW VNW krebb_replica_nand2
XL23a stage23 VDD VSS VPW VNW krebb_replica_load
XL23b stage23 VDD VSS VPW VNW krebb_replica_load
X24 stage23 VSS stage24 VDD VSS VPW VNW krebb_replica_nor2
XL24a stage24 VDD VSS VPW VNW krebb_replica_load
XL24b stage24 VDD VSS VPW VNW krebb_replica_load

* output stage
* A copy of the CAPTURE buffer on fixed rails, so the arbiter sees REP and CAP through identical
* gates with the same polarity and like edges.
XOUT stage24 OUT VDD VSS krebb_inbuf

* wire loads
Cw_stage1 stage1 VSS 1.1f
Cw_stage2 stage2 VSS 1.1f
Cw_stage3 stage3 VSS 1.1f
Cw_stage4 stage4 VSS 1.1f
Cw_stage5 stage5 VSS 1.1f
Cw_stage6 stage6 VSS 1.1f
Cw_stage7 stage7 VSS 1.1f
Cw_stage8 stage8 VSS 1.1f
Cw_stage9 stage9 VSS 1.1f
Cw_stage10 stage10 VSS 1.1f
Cw_stage11 stage11 VSS 1.1f
Cw_stage12 stage12 VSS 1.1f
Cw_stage13 stage13 VSS 1.1f
Cw_stage14 stage14 VSS 1.1f
Cw_stage15 stage15 VSS 1.1f
Cw_stage16 stage16 VSS 1.1f
Cw_stage17 stage17 VSS 1.1f
Cw_stage18 stage18 VSS 1.1f
Cw_stage19 stage19 VSS 1.1f
Cw_stage20 stage20 VSS 1.1f
Cw_stage21 stage21 VSS 1.1f
Cw_stage22 stage22 VSS 1.1f
Cw_stage23 stage23 VSS 1.1f
Cw_stage24 stage24 VSS 1.1f
.ends
