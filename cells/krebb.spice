* krebb top level: blocks and the controller
.subckt krebb VDD VSS VDDD LAUNCH CAPTURE EN VPW VNW LOCK

* input buffers, one each so that their delays cancel
XBUFL LAUNCH CLK VDD VSS krebb_inbuf
XBUFC CAPTURE CAP VDD VSS krebb_inbuf

* replica path
XREP CLK REP VDD VSS VPW VNW krebb_replica
XARB REP CAP REP_EARLY REP_LATE VDD VSS VSS VDD krebb_arbiter

* reference
XREF VDD VSS IMON IDRVP IDRVN krebb_ref

* monitors
XCORE MON_GO MON_NSLOW MON_DONE IMON VDD VSS VPW VNW krebb_core

* well drivers
XWDRVP PW_UP PW_DN FINE EN VPW LIM_P IDRVP VDD VSS krebb_wdrv_p
XWDRVN NW_UP NW_DN FINE EN VNW LIM_N IDRVN VDD VSS krebb_wdrv_n

* controller pins; krebb_ctrl_cosim is defined by the deck, which knows where the library was built
ACTRLIN [LIM_N LIM_P MON_DONE MON_NSLOW REP_LATE EN CLK]
+ [D_LIM_N D_LIM_P D_MON_DONE D_MON_NSLOW D_REP_LATE D_EN D_CLK] krebb_ctrl_in
ACTRL [D_LIM_N D_LIM_P D_MON_DONE D_MON_NSLOW D_REP_LATE D_EN D_CLK]
+ [D_LOCK D_MON_GO D_FINE D_NW_DN D_NW_UP D_PW_DN D_PW_UP] krebb_ctrl_cosim
ACTRLOUT [D_LOCK D_MON_GO D_FINE D_NW_DN D_NW_UP D_PW_DN D_PW_UP]
+ [LOCK MON_GO FINE NW_DN NW_UP PW_DN PW_UP] krebb_ctrl_out
.model krebb_ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=80p fall_delay=80p)
.model krebb_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=150p t_fall=150p)

* estimated wire loads
CW_CLK CLK VSS 20f
CW_CAP CAP VSS 8f
CW_REP REP VSS 5f
CW_REP_LATE REP_LATE VSS 3f
CW_REP_EARLY REP_EARLY VSS 2f
CW_MON_GO MON_GO VSS 10f
CW_MON_NSLOW MON_NSLOW VSS 5f
CW_MON_DONE MON_DONE VSS 5f
CW_PW_UP PW_UP VSS 10f
CW_PW_DN PW_DN VSS 10f
CW_NW_UP NW_UP VSS 10f
CW_NW_DN NW_DN VSS 10f
CW_FINE FINE VSS 15f
CW_LIM_P LIM_P VSS 8f
CW_LIM_N LIM_N VSS 8f
CW_EN EN VSS 15f
CW_LOCK LOCK VSS 5f
CW_IMON IMON VSS 10f
CW_IDRVP IDRVP VSS 20f
CW_IDRVN IDRVN VSS 20f
.ends
