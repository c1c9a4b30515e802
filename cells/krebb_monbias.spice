* krebb_monbias: zero-body-bias reference diodes for the monitor lines
.subckt krebb_monbias IBIAS VBN VBP1 VBP2 VDD VSS

* input mirror
Xin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ strong inversion, so mirror mismatch moves the diodes little
Xsink_p1 VBP1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ one unit under the VBP1 diodes
Xsink_p2 VBP2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ one unit under the VBP2 diode
Xsink_n pmirror IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ one unit into the PMOS mirror
Xpdiode pmirror pmirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ strong inversion
Xsource_n VBN pmirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ one unit into the VBN diode

* reference diodes, each body on its own source
Xdiode_n VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ 400 um^2, in the substrate
Xdiode_p1a VDD VDD p1mid p1mid sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ 400 um^2, isolated P-well on its source
Xdiode_p1b p1mid p1mid VBP1 VBP1 sky130_fd_pr__nfet_01v8 W=20 L=20 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ 400 um^2, isolated P-well on its source
Xdiode_p2 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=20 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ 800 um^2, N-well on VDD

* decoupling
* Each capacitor returns to the rail that its diode pulls away from, so the diodes charge it
* at full current when the supply comes up.
XdecapN1 VBN VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit: four hold VBN against the line kicks
XdecapN2 VBN VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapN3 VBN VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapN4 VBN VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapP1a VBP1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit: four hold VBP1 against the line kicks
XdecapP1b VBP1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapP1c VBP1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapP1d VBP1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapP2a VBP2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit: four hold VBP2 against the line kicks
XdecapP2b VBP2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapP2c VBP2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapP2d VBP2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
.ends krebb_monbias
