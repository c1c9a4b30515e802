* Logic-domain well load: 100 pF of MIM on each well plus 1,000 minimum NMOS and PMOS equivalents
.subckt krebb_domain VPW VNW VDD VSS

* well capacitors, each to its own rail
XCP VPW VSS sky130_fd_pr__cap_mim_m3_1 W=224 L=224
XCN VNW VDD sky130_fd_pr__cap_mim_m3_1 W=224 L=224

* domain NMOS, off, half the drains high and half low; 500 minimum devices merged in each
XNL VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 W=210 L=0.15 as=61 ad=61 ps=710 pd=710
XNH VDD VSS VSS VPW sky130_fd_pr__nfet_01v8 W=210 L=0.15 as=61 ad=61 ps=710 pd=710

* domain PMOS, off
XPL VSS VDD VDD VNW sky130_fd_pr__pfet_01v8 W=210 L=0.15 as=61 ad=61 ps=710 pd=710
XPH VDD VDD VDD VNW sky130_fd_pr__pfet_01v8 W=210 L=0.15 as=61 ad=61 ps=710 pd=710

* The P-well to deep n-well and deep n-well to substrate junctions are left out. The kit's
* pw2dn and ps2dn parasitic diode models returned false currents beside the domain MOS in
* ngspice (22 uA at zero bias for 2,000 um^2, growing with the area), which stalled the VPW
* pump. Their 0.6 and 1.6 pF and their reverse leakage are small against the MIM and the MOS
* junctions above.
.ends
