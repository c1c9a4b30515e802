* krebb_pline: PMOS-starved monitor line
.subckt krebb_pline IN OUT VBP1 VBP2 VDD VSS VPW VNW

* Two starving devices share each stage's current. The one on VBP1 sees the P/N process
* difference through its NMOS-diode reference and carries about 36% of it at tt; the one on
* VBP2 sees only the shift that VNW makes.
* Each reset device is released about 1 ns after its stage's switch closes, so the channel
* charge of the starving devices is drawn through it. Released at once, the node was kicked
* 0.6 V below VSS into the reset device's junction on VPW, and at fs the line's selectivity
* fell below 4.

* input stage
Xinputn fall0 IN VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
Xinputp fall0 IN VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ minimum

* starved stage 1
Xstarve1a rise1 VBP1 head1 VNW sky130_fd_pr__pfet_01v8 W=50 L=2 as=14.5 ad=7.25 ps=102.32 pd=51.16  $ process device, 100 um^2, drawn as two two-finger copies
Xstarve1b rise1 VBP2 head1 VNW sky130_fd_pr__pfet_01v8 W=50 L=2 as=14.5 ad=7.25 ps=102.32 pd=51.16  $ body-only device, 100 um^2, drawn as two two-finger copies
Xpullup1 head1 fall0 VDD VNW sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ charges the head fast
Xhold1a hold1_b fall0 VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter, delays the reset release
Xhold1b hold1_b fall0 VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xhold1c hold1 hold1_b VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xhold1d hold1 hold1_b VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xreset1 rise1 hold1 VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: reset edge only

* restoring stage 1
Xrestorep1 fall1 rise1 VDD VNW sky130_fd_pr__pfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ strong P for a high trip point, 2 um^2 for trip-point matching
Xrestoren1 fall1 rise1 VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ weak N, raises the trip point

* starved stage 2
Xstarve2a rise2 VBP1 head2 VNW sky130_fd_pr__pfet_01v8 W=50 L=2 as=14.5 ad=7.25 ps=102.32 pd=51.16  $ process device, 100 um^2, drawn as two two-finger copies
Xstarve2b rise2 VBP2 head2 VNW sky130_fd_pr__pfet_01v8 W=50 L=2 as=14.5 ad=7.25 ps=102.32 pd=51.16  $ body-only device, 100 um^2, drawn as two two-finger copies
Xpullup2 head2 fall1 VDD VNW sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ charges the head fast
Xhold2a hold2_b fall1 VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter, delays the reset release
Xhold2b hold2_b fall1 VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xhold2c hold2 hold2_b VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xhold2d hold2 hold2_b VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xreset2 rise2 hold2 VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: reset edge only

* restoring stage 2
Xrestorep2 fall2 rise2 VDD VNW sky130_fd_pr__pfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ strong P for a high trip point, 2 um^2 for trip-point matching
Xrestoren2 fall2 rise2 VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ weak N, raises the trip point

* output stage
Xoutputn OUT fall2 VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
Xoutputp OUT fall2 VDD VNW sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ minimum
.ends krebb_pline
