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
* The kick pulls bias_p down while the core is off. Its pull-up is gated by bias_r, and its sense
* by core_on, both NMOS diode nodes that keep charge when the supply drops for a few us. A
* detector reads the core on its PMOS side instead, which the supply resets: while a copy of the
* unit from bias_p carries less than a sink mirrored from a leak that needs no core, det is low,
* the sense is cut off and a second pull raises the kick whatever bias_r and core_on hold.
Xstartup_feed core_on bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ about a tenth of a unit, small load on bias_p
Xstartup_diode core_on core_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ shows the core conducting
Xstartup_pull startup bias_r VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ strong while bias_r is low, weak once the core runs
Xstartup_sense startup core_on sense_low VSS sky130_fd_pr__nfet_01v8 W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ outruns the pull-up once the core runs
Xstartup_sense_en sense_low det VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ as wide as the sense, so it costs the sense little once det is high
Xstartup_pull2_a startup_pull2 det VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second pull, weak: it only has to lift the kick's gate against the cut sense
Xstartup_pull2_b startup det startup_pull2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second part, 40 um in all
Xstartup_kick bias_p startup VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ slews the PMOS gates while the core is off

* detector of the core's current
Xdet_copy det bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ W/L 0.42 against the unit's 0.5, so near a unit, and a small load on bias_p
Xdet_leak_a det_leak_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ a current that needs no core: five in series, 25 to 120 nA over the corners and crossings
Xdet_leak_b det_leak_2 VSS det_leak_1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second part
Xdet_leak_c det_leak_3 VSS det_leak_2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ third part
Xdet_leak_d det_leak_4 VSS det_leak_3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ fourth part
Xdet_leak_e det_ref VSS det_leak_4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ fifth part
Xdet_diode det_ref det_ref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ takes the leak; wide so the sinks see a low gate
Xdet_sink det det_ref VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ 0.42 of the leak by area: 10 to 59 nA over the corners and crossings
Xdet_sink2 det det_ref det_sink2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second sink while idle: det rises at two sinks and falls at one
Xdet_sink2_on det_sink2 idle VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ switch, small against the sink
Xdet_hold VSS det VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ gate capacitance that holds det down in a supply ramp before the leak runs; much more slows the start at ss
Xidle_n idle det VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter for the second sink's switch, slow and small
Xidle_p idle det VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ matched to the NMOS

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
Cw_det det VSS 0.9f
Cw_det_ref det_ref VSS 0.7f
Cw_idle idle VSS 0.7f
.ends krebb_ref
