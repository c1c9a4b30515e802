krebb ref restart: krebb_ref after supply interruptions of 1, 10 and 100 us, with 2 us and 100 us ramps

* The reference under test and a twin on a steady supply, each loaded like the ref bench: a copy
* of the monitor bias's VBN node and the drivers' input diodes. The twin gives the final value.
* Gear integration: with the trapezoidal rule the driver current rings by +-3.5% between time
* points once a restarted unit has settled, which no 2% band can hold.
.options method=gear
.param toff=10u tramp=2u
.param tdown=20u
Vsupply vdd 0 pwl(0 0 2u {vdd} {tdown} {vdd} {tdown+tramp} 0 {tdown+tramp+toff} 0 {tdown+2*tramp+toff} {vdd})
Vref_supply vdd vdd_ref 0
Xref vdd_ref 0 imon idrvp_out idrvn krebb_ref
Vidrvp idrvp_out idrvp 0
Vsteady vdd_steady 0 pwl(0 0 2u {vdd})
Xtwin vdd_steady 0 imon_twin idrvp_twin_out idrvn_twin krebb_ref
Vidrvp_twin idrvp_twin_out idrvp_twin 0

.subckt ref_load VDD IMON IDRVP IDRVN
Xvbn_diode IMON IMON 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78
Xvbn_sink1 VDD IMON 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78
Xvbn_sink2 VDD IMON 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78
Xvbn_decap IMON VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdrvp IDRVP IDRVP 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdrvn IDRVN IDRVN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
Xload vdd imon idrvp idrvn ref_load
Xload_twin vdd_steady imon_twin idrvp_twin idrvn_twin ref_load

.control
save v(vdd) i(vidrvp) i(vidrvp_twin)

* Each case: the time from VDD back at full until the driver unit stays within 2% of the twin's.
* A case already within 2% when VDD is back reads 0, and one still off at the end of the 60 us
* window reads -1.
set case_names = ( off1_ramp2 off10_ramp2 off100_ramp2 off1_ramp100 off10_ramp100 off100_ramp100 )
let offs = vector(6)
let ramps = vector(6)
compose offs values 1u 10u 100u 1u 10u 100u
compose ramps values 2u 2u 2u 100u 100u 100u
let worst = 0
let k = 0
while k lt 6
  let toff_s = offs[k]
  let tramp_s = ramps[k]
  set toff_val = "$&toff_s"
  set tramp_val = "$&tramp_s"
  alterparam toff = $toff_val
  alterparam tramp = $tramp_val
  reset
  let tback = 20u + 2*tramp_s + toff_s
  let tend = tback + 60u
  set tend_val = "$&tend"
  tran 10n $tend_val

  meas tran final avg i(vidrvp_twin) from=$&tback to=$&tend
  let off = abs(i(vidrvp)/final - 1)
  let off_end = off[length(off) - 1]
  let last = -1
  meas tran last when off=0.02 fall=last from=$&tback to=$&tend
  let case_us = (last gt 0) ? 1e6*(last - tback) : 0
  if off_end gt 0.02
    let case_us = -1
  end
  let position = k + 1
  echo "restart_$case_names[$&position]_us = $&case_us"
  if (case_us lt 0) or (worst lt 0)
    let worst = -1
  else
    let worst = (case_us gt worst) ? case_us : worst
  end
  let k = k + 1
end
echo "restart_us = $&worst"
.endc
.end
