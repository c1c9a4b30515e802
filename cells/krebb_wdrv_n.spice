* krebb_wdrv_n: N-well pump, EN clamp and limit comparator
.subckt krebb_wdrv_n UP DN FINE EN WELL LIM IBIAS VDD VSS

* bias from krebb_ref, one unit into the input diode
Xbias_diode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ NMOS unit, large for matching
Xbias_feed bias_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4 mult=4  $ four units, so that the PMOS gate line settles within a microsecond of the reference
Xbias_load bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4  $ four PMOS units, large for matching

* limit reference
* Two units of krebb_ref through a long NMOS stack, halved by two matched diodes. krebb_ref's
* unit falls about 25% from 0 to 70 C, and on two units alone the reference fell about 30 mV.
* A weak-inversion NMOS on the tap draws a current that rises with temperature and falls with
* the NMOS threshold, and a mirror adds a multiple of it to the stack, so the stack runs harder
* when hot and at sf, where the reference sat lowest. The boost is a positive loop through the
* tap and is capped: without the cap it latched with the tap near 0.8 V.
* On this side the sense works against ztc and its current comes back through a PMOS and an
* NMOS mirror. Only a minimum-length PMOS diode leaves the sense enough drain voltage, and its
* copies, with 0.5 to 0.9 V more drain voltage than the diode, carry about ten times the sensed
* current at tt through DIBL. Their limit sets the boost when hot.
* A PMOS diode across the stack draws a few nanoamps, most where the PMOS is fast. The divider
* carries well under a nanoamp when cold, so matched MIM caps set its ratio during start-up and
* against the comparator's kicks.
Xztc_sink ztc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2 mult=2  $ two units, long enough that VDD barely pulls them
Xztc_a VDD VDD ztc_1 ztc sky130_fd_pr__nfet_01v8 W=0.5 L=4 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ W/L 1/24 in three, about 0.8 V with the boost, isolated p-well on the stack's source
Xztc_b ztc_1 VDD ztc_2 ztc sky130_fd_pr__nfet_01v8 W=0.5 L=4 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ same unit, stacked for length
Xztc_c ztc_2 VDD ztc ztc sky130_fd_pr__nfet_01v8 W=0.5 L=4 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ same unit, stacked for length
Xztc_shunt ztc ztc VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=7 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ body on its source, a few nA, most at fs and when hot
Xboost_sense boost ref ztc ztc sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ weak inversion at the tap, 1 to 42 nA over the crossings, isolated p-well on its source
Xboost_diode boost boost VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ minimum L for the lowest threshold, leaves the sense 0.36 V or more
Xboost_start boost VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7  $ 0.1 pF, returned to VSS so the line starts on the conducting side
Xboost_limit boost_head bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ about three units at most, short to keep the bias_p line light
Xboost_copy boost_n boost boost_head VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3 mult=3  $ three copies, about ten times the sensed current at tt
Xboost_n_diode boost_n boost_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small, keeps the gate line light
Xboost_sink ztc boost_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ matched to the diode
Xdiv_top VDD VDD ref ref sky130_fd_pr__nfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ isolated p-well on its source, matched to the lower diode
Xdiv_bottom ref ref ztc ztc sky130_fd_pr__nfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ isolated p-well on its source, long so that it draws little when hot
Xdiv_cap_top VDD ref sky130_fd_pr__cap_mim_m3_1 W=11 L=11  $ 0.25 pF, matched to the lower cap
Xdiv_cap_bottom ref ztc sky130_fd_pr__cap_mim_m3_1 W=11 L=11  $ 0.25 pF, small so that the stack charges the divider within a microsecond

* limit comparator
Xcomp_sink comp_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2 mult=2  $ two units, sets the speed at the trip
Xcomp_in_well comp_mirror WELL comp_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ large pair for offset
Xcomp_in_ref comp_out ref comp_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matched to the well input
Xcomp_load_diode comp_mirror comp_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ short L for headroom at 1.4 V
Xcomp_load comp_out comp_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ mirror load
Xcomp_gain comp_gain_out comp_out VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2  $ small, keeps the output node light; its offset divides by the first stage's gain
Xcomp_gain_load comp_gain_out IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2 mult=2  $ two units, idle at zero current below the limit

* limit and enable logic
Xlim_inv_n limit_b comp_gain_out VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xlim_inv_p limit_b comp_gain_out VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xen_inv_n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xen_inv_p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xen_buf_n enable en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xen_buf_p enable en_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfine_inv_n fine_b FINE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfine_inv_p fine_b FINE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xlim_nor_a LIM limit_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xlim_nor_b LIM en_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xlim_nor_c lim_nor_mid limit_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xlim_nor_d LIM en_b lim_nor_mid VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic

* forward gating
Xfwd_nand_a fwd_b DN fwd_nand_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwd_nand_b fwd_nand_1 enable fwd_nand_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwd_nand_c fwd_nand_2 limit_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwd_nand_d fwd_b DN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwd_nand_e fwd_b enable VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwd_nand_f fwd_b limit_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwd_inv_n fwd fwd_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwd_inv_p fwd fwd_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwdc_nand_a fwd_coarse_off fwd fwdc_nand_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwdc_nand_b fwdc_nand_1 fine_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwdc_nand_c fwd_coarse_off fwd VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwdc_nand_d fwd_coarse_off fine_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwdf_nand_a fwd_fine_off fwd fwdf_nand_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwdf_nand_b fwdf_nand_1 FINE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwdf_nand_c fwd_fine_off fwd VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwdf_nand_d fwd_fine_off FINE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic

* reverse gating
Xrev_nand_a rev_b UP rev_nand_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrev_nand_b rev_nand_1 enable VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrev_nand_c rev_b UP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrev_nand_d rev_b enable VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrev_inv_n rev rev_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrev_inv_p rev rev_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrevc_nand_a rev_coarse_off rev revc_nand_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrevc_nand_b revc_nand_1 fine_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrevc_nand_c rev_coarse_off rev VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrevc_nand_d rev_coarse_off fine_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrevf_nand_a rev_fine_off rev revf_nand_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrevf_nand_b revf_nand_1 FINE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrevf_nand_c rev_fine_off rev VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrevf_nand_d rev_fine_off FINE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic

* forward sink
* Every mirror copy made with m carries mult as well, so that one mismatch draw stands for the
* whole group at its real area. The gate lines hold 2 pF at most, so that they settle within
* a few microseconds of the reference instead of drifting through the first pulse trains.
Xfwd_feed fwd_bias bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2  $ two units
Xfwd_diode fwd_bias fwd_bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mirror unit
Xfwd_bias_cap fwd_bias VDD sky130_fd_pr__cap_mim_m3_1 W=32 L=32  $ 2 pF beside the mirror gates, returned to VDD so the line starts on the conducting side
Xfwd_casc_feed fwd_cascode_bias bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ half a unit
Xfwd_casc_diode_a fwd_cascode_bias fwd_cascode_bias fwd_cascode_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ long stack, leaves the mirror about 0.15 V at 1.4 V
Xfwd_casc_diode_b fwd_cascode_1 fwd_cascode_bias fwd_cascode_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ same unit, stacked for length
Xfwd_casc_diode_c fwd_cascode_2 fwd_cascode_bias fwd_cascode_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ same unit, stacked for length
Xfwd_casc_diode_d fwd_cascode_3 fwd_cascode_bias fwd_cascode_4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ same unit, stacked for length
Xfwd_casc_diode_e fwd_cascode_4 fwd_cascode_bias fwd_cascode_5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ same unit, stacked for length
Xfwd_casc_diode_f fwd_cascode_5 fwd_cascode_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ same unit, stacked for length
Xfwd_cascode_cap fwd_cascode_bias VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16  $ 0.5 pF against the switch kick
Xfwd_coarse fwd_coarse_drain fwd_bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=130 mult=130  $ mirror units
Xfwd_coarse_casc fwd_coarse_switch fwd_cascode_bias fwd_coarse_drain VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=17 mult=17  $ one per seven mirror units, short and few so that the switch kicks its gate line little
Xfwd_coarse_sw WELL fwd_coarse_off fwd_coarse_switch VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ under 50 mV drop
Xfwd_fine fwd_fine_drain fwd_bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=40 mult=40  $ mirror units
Xfwd_fine_casc fwd_fine_switch fwd_cascode_bias fwd_fine_drain VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=6 mult=6  $ one per seven mirror units
Xfwd_fine_sw WELL fwd_fine_off fwd_fine_switch VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ under 50 mV drop

* reverse source
Xrev_feed rev_bias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ one unit
Xrev_diode rev_bias rev_bias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ mirror unit
Xrev_bias_cap rev_bias VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50  $ 5 pF, returned to VSS so the line starts on the conducting side
Xrev_coarse rev_coarse_drain rev_bias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=236 mult=236  $ mirror units, no cascode for headroom near the rail
Xrev_coarse_sw WELL rev_coarse_off rev_coarse_drain VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ under 50 mV drop
Xrev_fine rev_fine_drain rev_bias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=59 mult=59  $ mirror units
Xrev_fine_sw WELL rev_fine_off rev_fine_drain VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ under 50 mV drop

* well clamp
Xclamp WELL enable VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ holds the well against domain leakage

* wire loads
Cw_bias IBIAS VSS 1.9f
Cw_bias_p bias_p VSS 2.1f
Cw_comp_gain_out comp_gain_out VSS 1.1f
Cw_comp_mirror comp_mirror VSS 1.1f
Cw_comp_out comp_out VSS 0.9f
Cw_comp_tail comp_tail VSS 0.9f
Cw_en_b en_b VSS 1.5f
Cw_enable enable VSS 1.7f
Cw_fine_b fine_b VSS 1.5f
Cw_fwd fwd VSS 1.5f
Cw_fwd_b fwd_b VSS 1.5f
Cw_fwd_bias fwd_bias VSS 2.5f
Cw_fwd_cascode_1 fwd_cascode_1 VSS 0.7f
Cw_fwd_cascode_2 fwd_cascode_2 VSS 0.7f
Cw_fwd_cascode_3 fwd_cascode_3 VSS 0.7f
Cw_fwd_cascode_4 fwd_cascode_4 VSS 0.7f
Cw_fwd_cascode_5 fwd_cascode_5 VSS 0.7f
Cw_fwd_cascode_bias fwd_cascode_bias VSS 2.5f
Cw_fwd_coarse_drain fwd_coarse_drain VSS 1.5f
Cw_fwd_coarse_off fwd_coarse_off VSS 1.1f
Cw_fwd_coarse_switch fwd_coarse_switch VSS 1.5f
Cw_fwd_fine_drain fwd_fine_drain VSS 0.9f
Cw_fwd_fine_off fwd_fine_off VSS 1.1f
Cw_fwd_fine_switch fwd_fine_switch VSS 0.9f
Cw_fwd_nand_1 fwd_nand_1 VSS 0.7f
Cw_fwd_nand_2 fwd_nand_2 VSS 0.7f
Cw_fwdc_nand_1 fwdc_nand_1 VSS 0.7f
Cw_fwdf_nand_1 fwdf_nand_1 VSS 0.7f
Cw_lim_nor_mid lim_nor_mid VSS 0.7f
Cw_limit_b limit_b VSS 1.5f
Cw_ref ref VSS 1.1f
Cw_rev rev VSS 1.5f
Cw_rev_b rev_b VSS 1.3f
Cw_rev_bias rev_bias VSS 1.5f
Cw_rev_coarse_drain rev_coarse_drain VSS 0.7f
Cw_rev_coarse_off rev_coarse_off VSS 1.1f
Cw_rev_fine_drain rev_fine_drain VSS 0.7f
Cw_rev_fine_off rev_fine_off VSS 1.1f
Cw_rev_nand_1 rev_nand_1 VSS 0.7f
Cw_revc_nand_1 revc_nand_1 VSS 0.7f
Cw_revf_nand_1 revf_nand_1 VSS 0.7f
Cw_ztc ztc VSS 1.5f
Cw_boost boost VSS 1.1f
Cw_boost_head boost_head VSS 0.7f
Cw_boost_n boost_n VSS 0.9f
Cw_ztc_1 ztc_1 VSS 0.7f
Cw_ztc_2 ztc_2 VSS 0.7f
.ends
