* krebb_ref: self-biased current reference for the monitor bias and both well drivers
.subckt krebb_ref VDD VSS IMON IDRVP IDRVN

* core
* The diode's extra n UT ln 4 of gate drive drops across a triode NMOS whose gate sits two
* weak-inversion diode drops up. That gate drive moves only as ln(I), which keeps the loop gain
* low and the core fast to settle after a supply ramp.
Xcore_diode bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ weak inversion
Xcore_ratio ratio_drain bias_n core_source VSS sky130_fd_pr__nfet_01v8 W=16 L=2 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ four diodes wide
Xcore_cascode bias_p core_gate_1 ratio_drain VSS sky130_fd_pr__nfet_01v8 W=16 L=1 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ holds the ratio drain near 0.1 V at any supply, against DIBL
Xcore_degen_a core_source bias_r core_degen_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12.7 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ triode, 38 um in three parts for a 65 nA unit
Xcore_degen_b core_degen_1 bias_r core_degen_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12.7 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second part
Xcore_degen_c core_degen_2 bias_r VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12.7 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ third part
Xcore_mirror bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ long L against supply pull
Xcore_load bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matched to the mirror
Xcore_feed bias_r bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ one unit into the gate stack
Xcore_gate_a bias_r bias_r core_gate_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ weak inversion, upper diode of the triode gate drive
Xcore_gate_b core_gate_1 core_gate_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ lower diode, also the cascode gate

* start-up
Xstartup_feed core_on bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ about a tenth of a unit, small load on bias_p
Xstartup_diode core_on core_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ shows the core conducting
Xstartup_pull startup bias_r VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ strong while bias_r is low, weak once the core runs
Xstartup_sense startup core_on VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ outruns the pull-up once the core runs
Xstartup_kick bias_p startup VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ slews the PMOS gates while the core is off

* outputs, each sourced into a diode of the block it feeds
Xout_mon IMON bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4  $ four units into the VBN diode of the monitor bias
Xout_drvp IDRVP bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ one unit for the P-well driver
Xout_drvn IDRVN bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ one unit for the N-well driver

* wire loads
Cw_bias_n bias_n VSS 1.5f
Cw_bias_p bias_p VSS 2.5f
Cw_bias_r bias_r VSS 2.3f
Cw_ratio_drain ratio_drain VSS 0.7f
Cw_core_source core_source VSS 0.7f
Cw_core_degen_1 core_degen_1 VSS 0.7f
Cw_core_degen_2 core_degen_2 VSS 0.7f
Cw_core_gate_1 core_gate_1 VSS 0.7f
Cw_core_on core_on VSS 1.1f
Cw_startup startup VSS 0.9f
.ends krebb_ref
