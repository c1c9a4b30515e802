* Logic-domain well load: 100 pF of MIM on each well plus 1,000 minimum NMOS and PMOS equivalents
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult={sw_func_pw_dnw_cj}
+ sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult={sw_func_pw_dnw_cj}
+ sky130_fd_pr__model__parasitic__diode_ps2dn__ajunction_mult={sw_func_dnw_sub_cj}
+ sky130_fd_pr__model__parasitic__diode_ps2dn__pjunction_mult={sw_func_dnw_sub_cj}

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

* well junctions of the domain's deep n-well
* The kit's parasitic diode models are used as D elements (the configuration includes them),
* with their capacitance scaled as the corner scales the combined models' own junctions. The
* combined models' pw2dn and ps2dn subcircuits carry a near-zero series resistance and gave false
* well currents here.
DPW VPW VNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1500 pj=200
DDN VSS VNW sky130_fd_pr__model__parasitic__diode_ps2dn area=3000 pj=250
.ends
