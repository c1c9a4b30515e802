krebb ref: output currents, supply dependence, start-up from a supply ramp and power of krebb_ref

* The reference feeds a copy of the monitor bias's VBN node (its diode, the gates of the two
* sinks and the decoupling) and two copies of the drivers' input diode through ammeters, from
* a supply that ramps from zero in 10 us.
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vref_supply vdd vdd_ref 0
Xref vdd_ref 0 imon_out idrvp_out idrvn_out krebb_ref
Vimon imon_out imon 0
Vidrvp idrvp_out idrvp 0
Vidrvn idrvn_out idrvn 0
Xvbn_diode imon imon 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78
Xvbn_sink1 vdd imon 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78
Xvbn_sink2 vdd imon 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78
Xvbn_decap imon vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdrvp idrvp idrvp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdrvn idrvn idrvn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* the same at both ends of the supply range, for the supply dependence
.subckt ref_point VDD IMON_OUT IDRVP_OUT
Xref VDD 0 IMON_OUT IDRVP_OUT IDRVN krebb_ref
Xvbn_diode IMON IMON 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78
Xvbn_sink1 VDD IMON 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78
Xvbn_sink2 VDD IMON 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78
Xvbn_decap IMON VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdrvp IDRVP IDRVP 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdrvn IDRVN IDRVN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vimon IMON_OUT IMON 0
Vidrvp IDRVP_OUT IDRVP 0
.ends
Vlow vdd_low 0 pwl(0 0 10u 1.4)
Vhigh vdd_high 0 pwl(0 0 10u 1.8)
Xlow vdd_low imon_low idrvp_low ref_point
Xhigh vdd_high imon_high idrvp_high ref_point

.control
save v(vdd) i(vref_supply) i(vimon) i(vidrvp) i(vidrvn) i(v.xlow.vimon) i(v.xlow.vidrvp) i(v.xhigh.vimon) i(v.xhigh.vidrvp)
tran 10n 30u

* final values, averaged over the last 2 us
meas tran idrv_avg avg i(vidrvp) from=28u to=30u
meas tran idrvn_avg avg i(vidrvn) from=28u to=30u
meas tran imon_avg avg i(vimon) from=28u to=30u
meas tran isupply_avg avg i(vref_supply) from=28u to=30u
let iout_na = 1e9*idrv_avg
let iout_n_na = 1e9*idrvn_avg
let imon_na = 1e9*imon_avg
let vfinal = v(vdd)[length(v(vdd))-1]
let ref_power_uw = 1e6*isupply_avg*vfinal

* start-up: the last time after the ramp at which the driver output is more than 2% off
* its final value
let off = abs(i(vidrvp)/idrv_avg - 1)
let start_us = 0
let last = -1
meas tran last when off=0.02 fall=last from=10u to=30u
if last gt 0
  let start_us = 1e6*(last - 10u)
end

* supply dependence from 1.4 to 1.8 V
meas tran i_low avg i(v.xlow.vidrvp) from=28u to=30u
meas tran i_high avg i(v.xhigh.vidrvp) from=28u to=30u
meas tran m_low avg i(v.xlow.vimon) from=28u to=30u
meas tran m_high avg i(v.xhigh.vimon) from=28u to=30u
let supply_pct = 100*(i_high - i_low)/(0.5*(i_high + i_low))
let supply_mon_pct = 100*(m_high - m_low)/(0.5*(m_high + m_low))

echo "iout_na = $&iout_na"
echo "iout_n_na = $&iout_n_na"
echo "imon_na = $&imon_na"
echo "ref_power_uw = $&ref_power_uw"
echo "start_us = $&start_us"
echo "supply_pct = $&supply_pct"
echo "supply_mon_pct = $&supply_mon_pct"
.endc
.end
