* krebb_nline: NMOS-starved monitor line
.subckt krebb_nline IN OUT VBN VDD VSS VPW VNW

* starved stage 1
Xstarve1 fall1 VBN tail1 VPW sky130_fd_pr__nfet_01v8 W=20 L=2.94 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ L sets balance with the P-line at tt, 118 um^2 in all
Xpulldown1 tail1 IN VSS VPW sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ clears the tail fast
Xreset1 fall1 IN VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: reset edge only

* restoring stage 1
Xrestoren1 rise1 fall1 VSS VPW sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ strong N for a low trip point, 2 um^2 for trip-point matching
Xrestorep1 rise1 fall1 VDD VNW sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ weak P, same strength ratio as the strong N

* starved stage 2
Xstarve2 fall2 VBN tail2 VPW sky130_fd_pr__nfet_01v8 W=20 L=2.94 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ L sets balance with the P-line at tt, 118 um^2 in all
Xpulldown2 tail2 rise1 VSS VPW sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ clears the tail fast
Xreset2 fall2 rise1 VDD VNW sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: reset edge only

* restoring stage 2
Xrestoren2 OUT fall2 VSS VPW sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ strong N for a low trip point, 2 um^2 for trip-point matching
Xrestorep2 OUT fall2 VDD VNW sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ weak P, same strength ratio as the strong N
.ends krebb_nline
