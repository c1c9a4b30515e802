* krebb_ref: self-biased current reference for the monitor bias and both well drivers
.subckt krebb_ref VDD VSS IMON IDRVP IDRVN

* core
Xcore_diode bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ weak inversion
Xcore_ratio bias_p bias_n core_source VSS sky130_fd_pr__nfet_01v8 W=16 L=2 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ four diodes wide, UT ln 4 across the triode stack
Xcore_degen_a core_source bias_r core_degen VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ triode, long and narrow for a 65 nA unit
Xcore_degen_b core_degen bias_r VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second half of the triode length
Xcore_mirror bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ long L against supply pull
Xcore_load bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matched to the mirror
Xcore_feed bias_r bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ one unit into the gate stack
Xcore_gate_a bias_r bias_r core_gate_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ strong inversion, sets the triode gate drive
Xcore_gate_b core_gate_1 bias_r core_gate_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ same unit, stacked for length
Xcore_gate_c core_gate_2 bias_r core_gate_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ same unit, stacked for length
Xcore_gate_d core_gate_3 bias_r core_gate_4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ same unit, stacked for length
Xcore_gate_e core_gate_4 bias_r VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ same unit, stacked for length

* start-up
Xstartup_feed core_on bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ about a quarter unit, shows the core conducting
Xstartup_diode core_on core_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ quarter unit, same density as the core diode
Xstartup_pull startup bias_r VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ weak pull-up, near threshold once the core runs
Xstartup_sense startup core_on VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ outruns the pull-up once the core runs
Xstartup_kick bias_p startup VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ slews the PMOS gates while the core is off

* outputs, each sourced into a diode of the block it feeds
Xout_mon IMON bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4  $ four units for the monitor bias
Xout_drvp IDRVP bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ one unit for the P-well driver
Xout_drvn IDRVN bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ one unit for the N-well driver

* wire loads
Cw_bias_n bias_n VSS 1.5f
Cw_bias_p bias_p VSS 2.5f
Cw_bias_r bias_r VSS 2.3f
Cw_core_degen core_degen VSS 0.7f
Cw_core_gate_1 core_gate_1 VSS 0.7f
Cw_core_gate_2 core_gate_2 VSS 0.7f
Cw_core_gate_3 core_gate_3 VSS 0.7f
Cw_core_gate_4 core_gate_4 VSS 0.7f
Cw_core_on core_on VSS 1.1f
Cw_core_source core_source VSS 0.7f
Cw_startup startup VSS 0.9f
.ends krebb_ref
