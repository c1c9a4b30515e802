* krebb_monbias: zero-body-bias reference diodes for the monitor lines
.subckt krebb_monbias VBN VBP1 VBP2 VDD VSS

* VBN diode, fed by krebb_ref at its VBN pin
* The diode runs at the current density of the N-line's starving devices. Fed straight from
* the reference, it needs no mirror of its own, whose mismatch would move VBN one for one.
Xdiode_n VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78  $ 400 um^2, in the substrate; W/L sets the N-line speed

* sinks under the VBP diodes, copies of the VBN diode
* They mirror in weak inversion, so their threshold mismatch moves their diodes one for one;
* 400 um^2 each keeps that at 0.17 mV.
Xsink_p1 VBP1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78  $ copy of the VBN diode, 0.2 V of headroom at ss, 1.4 V, 0 C
Xsink_p2 VBP2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78  $ copy of the VBN diode

* P-line reference diodes, each body on its own source
Xdiode_p1a VDD VDD p1mid p1mid sky130_fd_pr__nfet_01v8 W=32.6 L=12.3 as=9.454 ad=9.454 ps=65.78 pd=65.78  $ 400 um^2, isolated P-well on its source; W/L sets the process share f
Xdiode_p1b p1mid p1mid VBP1 VBP1 sky130_fd_pr__nfet_01v8 W=32.6 L=12.3 as=9.454 ad=9.454 ps=65.78 pd=65.78  $ 400 um^2, isolated P-well on its source
Xdiode_p2 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W=53.9 L=14.9 as=15.631 ad=15.631 ps=108.38 pd=108.38  $ 800 um^2, N-well on VDD; W/L sets the P-line speed

* decoupling
* Each capacitor returns to the rail that its diodes pull away from, so the diodes charge it
* at full current when the supply comes up. On VBN that also lifts the sinks' gates during the
* ramp, so they pull the VBP nodes down early. With one 1.8 pF unit a node the kicks of a
* launch reach 15 to 60 mV, yet they moved the flip point at tt by only about 1 mV of VPW
* against four units, which settle slower.
Xdecap_n VBN VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF, with 2.5 pF of diode and sink gates
Xdecap_p1 VBP1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF
Xdecap_p2 VBP2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF
.ends krebb_monbias
