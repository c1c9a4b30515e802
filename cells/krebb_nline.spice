* krebb_nline: NMOS-starved monitor line
.subckt krebb_nline IN OUT VBN VDD VSS VPW VNW

* Each reset device is released about 1 ns after its stage's switch closes. The starving
* device's channel charge is then drawn through the reset device, so the node starts from VDD
* instead of being kicked above it into the reset device's junction on VNW, which made the
* line follow VNW.

* starved stage 1
Xstarve1 fall1 VBN tail1 VPW sky130_fd_pr__nfet_01v8 W=28 L=1.86 as=8.12 ad=4.06 ps=57.16 pd=28.58  $ 52 um^2, W/L with VBN sets the speed; drawn as two fingers on one drain
Xpulldown1 tail1 IN VSS VPW sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ clears the tail fast
Xhold1a hold1_b IN VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter, delays the reset release
Xhold1b hold1_b IN VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xhold1c hold1 hold1_b VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xhold1d hold1 hold1_b VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xreset1 fall1 hold1 VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: reset edge only

* restoring stage 1
Xrestoren1 rise1 fall1 VSS VPW sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ strong N for a low trip point, 2 um^2 for trip-point matching
Xrestorep1 rise1 fall1 VDD VNW sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ weak P, same strength ratio as the strong N

* starved stage 2
Xstarve2 fall2 VBN tail2 VPW sky130_fd_pr__nfet_01v8 W=28 L=1.86 as=8.12 ad=4.06 ps=57.16 pd=28.58  $ 52 um^2, W/L with VBN sets the speed; drawn as two fingers on one drain
Xpulldown2 tail2 rise1 VSS VPW sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ clears the tail fast
Xhold2a hold2_b rise1 VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter, delays the reset release
Xhold2b hold2_b rise1 VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xhold2c hold2 hold2_b VSS VPW sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xhold2d hold2 hold2_b VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slow inverter
Xreset2 fall2 hold2 VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: reset edge only

* restoring stage 2
Xrestoren2 OUT fall2 VSS VPW sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ strong N for a low trip point, 2 um^2 for trip-point matching
Xrestorep2 OUT fall2 VDD VNW sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ weak P, same strength ratio as the strong N
.ends krebb_nline
