* krebb_inbuf: non-inverting input buffer for LAUNCH and CAPTURE
.subckt krebb_inbuf A Y VDD VSS

* input inverter, small to keep the 50 ohm edge fast
XP1 mid A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small input load for the 50 ohm source
XN1 mid A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum

* output inverter, sized for an arbiter input of about 20 fF
XP2 Y mid VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ drives about 20 fF with a sharp edge
XN2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26  $ drives about 20 fF with a sharp edge

* wire loads
Cw_mid mid VSS 0.7f
.ends
