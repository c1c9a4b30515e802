* krebb_monbias: diode-stack bias for the monitor lines
.subckt krebb_monbias VBN VBP VDD VSS VPW VNW

* VBN stack, tapped at the lowest diode
Xntop VDD VDD nmid VPW sky130_fd_pr__nfet_01v8 W=14 L=10 as=4.06 ad=4.06 ps=28.58 pd=28.58  $ 420 um^2 in all for VBN matching
Xnmid nmid nmid VBN VPW sky130_fd_pr__nfet_01v8 W=14 L=10 as=4.06 ad=4.06 ps=28.58 pd=28.58  $ same as the top diode
Xnbottom VBN VBN VSS VPW sky130_fd_pr__nfet_01v8 W=14 L=10 as=4.06 ad=4.06 ps=28.58 pd=28.58  $ W/L sets about 0.45 uA at tt

* VBP stack
* The upper diode is long and narrow and the lower one wide and short, so VDD - VBP sits near 0.97 V
* at 1.8 V instead of half the supply. Equal diodes leave the P-line far slower than the N-line.
Xptop1 ptop VBP VDD VNW sky130_fd_pr__pfet_01v8 W=10 L=20 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ series pair: low W/L, 400 um^2
Xptop2 VBP VBP ptop VNW sky130_fd_pr__pfet_01v8 W=10 L=20 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ series pair: low W/L, 400 um^2
Xpbottom1 VSS VSS VBP VNW sky130_fd_pr__pfet_01v8 W=100 L=1 as=29 ad=29 ps=200.58 pd=200.58  $ high W/L: small drop
Xpbottom2 VSS VSS VBP VNW sky130_fd_pr__pfet_01v8 W=100 L=1 as=29 ad=29 ps=200.58 pd=200.58  $ high W/L: small drop
Xpbottom3 VSS VSS VBP VNW sky130_fd_pr__pfet_01v8 W=100 L=1 as=29 ad=29 ps=200.58 pd=200.58  $ high W/L: small drop
Xpbottom4 VSS VSS VBP VNW sky130_fd_pr__pfet_01v8 W=100 L=1 as=29 ad=29 ps=200.58 pd=200.58  $ high W/L: small drop

* decoupling
* The line edges kick VBN and VBP through the starving devices' gate overlap, and the stacks take
* microseconds to pull them back. About 7 pF on each holds a launch kick near 10 mV at tt.
XdecapN1 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit: four hold VBN against the line kicks
XdecapN2 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapN3 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapN4 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapP1 VBP VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit: four hold VBP against the line kicks
XdecapP2 VBP VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapP3 VBP VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit
XdecapP4 VBP VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ 1.8 pF unit

* wire loads
Cw_nmid nmid VSS 1f
Cw_ptop ptop VSS 1f
.ends krebb_monbias
