* krebb_wdrv_p: P-well pump, EN clamp and limit comparator
.subckt krebb_wdrv_p UP DN FINE EN WELL LIM IBIAS VDD VSS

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
* A PMOS diode across the stack draws a few nanoamps, most where the PMOS is fast. The divider
* carries well under a nanoamp when cold, so matched MIM caps set its ratio during start-up and
* against the comparator's kicks.
Xztc_feed ztc bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2  $ two units
Xztc_a ztc ztc ztc_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=5.5 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ W/L 1/33 in three, about 0.8 V with the boost
Xztc_b ztc_1 ztc ztc_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=5.5 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ same unit, stacked for length
Xztc_c ztc_2 ztc VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=5.5 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ same unit, stacked for length
Xztc_shunt VSS VSS ztc ztc sky130_fd_pr__pfet_01v8 W=2 L=7 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ body on its source, a few nA, most at fs and when hot
Xboost_sense boost ref boost_limit VSS sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ weak inversion at the tap, 4 to 24 nA over the crossings
Xboost_cap boost_limit IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ one unit at most, so that the loop cannot latch
Xboost_diode boost boost VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small, keeps the gate line light
Xboost_copy ztc boost VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=3 mult=3  $ three copies into the stack
Xboost_start boost VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7  $ 0.1 pF, returned to VSS so the line starts on the conducting side
Xdiv_top ztc ztc ref ref sky130_fd_pr__nfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ isolated p-well on its source, matched to the lower diode
Xdiv_bottom ref ref VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ long, draws little from the stack when hot
Xdiv_cap_top ztc ref sky130_fd_pr__cap_mim_m3_1 W=11 L=11  $ 0.25 pF, matched to the lower cap
Xdiv_cap_bottom ref VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11  $ 0.25 pF, small so that the stack charges the divider within a microsecond

* limit comparator
Xcomp_source comp_tail bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2  $ two units, sets the speed at the trip
Xcomp_in_well comp_mirror WELL comp_tail comp_tail sky130_fd_pr__pfet_01v8 W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ large pair for offset, body on the tail for headroom at 1.4 V
Xcomp_in_ref comp_out ref comp_tail comp_tail sky130_fd_pr__pfet_01v8 W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ matched to the well input
Xcomp_load_diode comp_mirror comp_mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ long load, its mismatch counts one for one
Xcomp_load comp_out comp_mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ mirror load
Xcomp_gain comp_gain_out comp_out VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2  $ small, keeps the output node light; its offset divides by the first stage's gain
Xcomp_gain_load comp_gain_out bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2  $ two units, idle at zero current below the limit

* limit and enable logic
Xlim_inv1_n at_limit comp_gain_out VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xlim_inv1_p at_limit comp_gain_out VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xlim_inv2_n limit_b at_limit VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xlim_inv2_p limit_b at_limit VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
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
Xfwd_nand_a fwd_b UP fwd_nand_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwd_nand_b fwd_nand_1 enable fwd_nand_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwd_nand_c fwd_nand_2 limit_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwd_nand_d fwd_b UP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwd_nand_e fwd_b enable VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwd_nand_f fwd_b limit_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwdc_nor_a fwd_coarse_on fwd_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwdc_nor_b fwd_coarse_on FINE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwdc_nor_c fwdc_nor_mid fwd_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwdc_nor_d fwd_coarse_on FINE fwdc_nor_mid VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwdf_nor_a fwd_fine_on fwd_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwdf_nor_b fwd_fine_on fine_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xfwdf_nor_c fwdf_nor_mid fwd_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xfwdf_nor_d fwd_fine_on fine_b fwdf_nor_mid VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic

* reverse gating
Xrev_nand_a rev_b DN rev_nand_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrev_nand_b rev_nand_1 enable VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrev_nand_c rev_b DN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrev_nand_d rev_b enable VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrevc_nor_a rev_coarse_on rev_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrevc_nor_b rev_coarse_on FINE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrevc_nor_c revc_nor_mid rev_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrevc_nor_d rev_coarse_on FINE revc_nor_mid VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrevf_nor_a rev_fine_on rev_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrevf_nor_b rev_fine_on fine_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ minimum logic
Xrevf_nor_c revf_nor_mid rev_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic
Xrevf_nor_d rev_fine_on fine_b revf_nor_mid VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic

* forward source
* Every mirror copy made with m carries mult as well, so that one mismatch draw stands for the
* whole group at its real area. The gate lines hold 2 pF at most, so that they settle within
* a few microseconds of the reference instead of drifting through the first pulse trains.
Xfwd_feed fwd_bias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2 mult=2  $ two units
Xfwd_diode fwd_bias fwd_bias VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mirror unit
Xfwd_bias_cap fwd_bias VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32  $ 2 pF beside the mirror gates against drain kicks
Xfwd_casc_feed fwd_cascode_bias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ half a unit
Xfwd_casc_diode_a fwd_cascode_bias fwd_cascode_bias fwd_cascode_1 fwd_cascode_1 sky130_fd_pr__pfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ long stack in its own n-well, leaves the mirror about 0.4 V at 1.4 V
Xfwd_casc_diode_b fwd_cascode_1 fwd_cascode_bias VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ upper half of the stack
Xfwd_cascode_cap fwd_cascode_bias VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16  $ 0.5 pF against the switch kick
Xfwd_coarse fwd_coarse_drain fwd_bias VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=124 mult=124  $ mirror units
Xfwd_coarse_casc fwd_coarse_switch fwd_cascode_bias fwd_coarse_drain VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=17 mult=17  $ one per seven mirror units, short and few so that the switch kicks its gate line little
Xfwd_coarse_sw fwd_coarse_switch fwd_coarse_on WELL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ under 50 mV drop
Xfwd_fine fwd_fine_drain fwd_bias VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=36 mult=36  $ mirror units
Xfwd_fine_casc fwd_fine_switch fwd_cascode_bias fwd_fine_drain VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=6 mult=6  $ one per seven mirror units
Xfwd_fine_sw fwd_fine_switch fwd_fine_on WELL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ under 50 mV drop

* reverse sink
Xrev_feed rev_bias bias_p VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ one unit
Xrev_diode rev_bias rev_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ mirror unit
Xrev_bias_cap rev_bias VDD sky130_fd_pr__cap_mim_m3_1 W=50 L=50  $ 5 pF, returned to VDD so the line starts on the conducting side
Xrev_coarse rev_coarse_drain rev_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=236 mult=236  $ mirror units, no cascode for headroom near the rail
Xrev_coarse_sw WELL rev_coarse_on rev_coarse_drain VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ under 50 mV drop
Xrev_fine rev_fine_drain rev_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=59 mult=59  $ mirror units
Xrev_fine_sw WELL rev_fine_on rev_fine_drain VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ under 50 mV drop

* well clamp
Xclamp WELL en_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ holds the well against domain leakage

* wire loads
Cw_at_limit at_limit VSS 1.1f
Cw_bias IBIAS VSS 1.5f
Cw_bias_p bias_p VSS 2.5f
Cw_comp_gain_out comp_gain_out VSS 1.1f
Cw_comp_mirror comp_mirror VSS 1.1f
Cw_comp_out comp_out VSS 0.9f
Cw_comp_tail comp_tail VSS 1.3f
Cw_en_b en_b VSS 1.7f
Cw_enable enable VSS 1.5f
Cw_fine_b fine_b VSS 1.5f
Cw_fwd_b fwd_b VSS 1.9f
Cw_fwd_bias fwd_bias VSS 2.5f
Cw_fwd_cascode_1 fwd_cascode_1 VSS 0.7f
Cw_fwd_cascode_bias fwd_cascode_bias VSS 2.5f
Cw_fwd_coarse_drain fwd_coarse_drain VSS 1.5f
Cw_fwd_coarse_on fwd_coarse_on VSS 1.1f
Cw_fwd_coarse_switch fwd_coarse_switch VSS 1.5f
Cw_fwd_fine_drain fwd_fine_drain VSS 0.9f
Cw_fwd_fine_on fwd_fine_on VSS 1.1f
Cw_fwd_fine_switch fwd_fine_switch VSS 0.9f
Cw_fwd_nand_1 fwd_nand_1 VSS 0.7f
Cw_fwd_nand_2 fwd_nand_2 VSS 0.7f
Cw_fwdc_nor_mid fwdc_nor_mid VSS 0.7f
Cw_fwdf_nor_mid fwdf_nor_mid VSS 0.7f
Cw_lim_nor_mid lim_nor_mid VSS 0.7f
Cw_limit_b limit_b VSS 1.5f
Cw_ref ref VSS 1.1f
Cw_rev_b rev_b VSS 1.7f
Cw_rev_bias rev_bias VSS 1.5f
Cw_rev_coarse_drain rev_coarse_drain VSS 0.7f
Cw_rev_coarse_on rev_coarse_on VSS 1.1f
Cw_rev_fine_drain rev_fine_drain VSS 0.7f
Cw_rev_fine_on rev_fine_on VSS 1.1f
Cw_rev_nand_1 rev_nand_1 VSS 0.7f
Cw_revc_nor_mid revc_nor_mid VSS 0.7f
Cw_revf_nor_mid revf_nor_mid VSS 0.7f
Cw_ztc ztc VSS 1.5f
Cw_boost boost VSS 1.1f
Cw_boost_limit boost_limit VSS 0.7f
Cw_ztc_1 ztc_1 VSS 0.7f
Cw_ztc_2 ztc_2 VSS 0.7f
.ends
