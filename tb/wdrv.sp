krebb well drivers: start-up, coarse, fine and reverse steps, limit, held pump and idle power
.include $ROOT/tb/domain.spice

* supply ramp from zero, the drivers and the reference each draw through an ammeter
Vsupply vdd 0 PWL(0 0 10u {vdd})
Vdriver vdd vdd_driver 0
Vreference vdd vdd_reference 0

* EN from off chip, high once VDD has settled
Ven en_source 0 PWL(0 0 12u 0 12.0002u {vdd})
Ren en_source en 50

* controller outputs (1 kohm, 200 ps edges), each a 50 ns pulse train in its window
* forward 13 to 19.4 us, reverse 19.5 to 22.3 us, fine forward 22.5 to 23.5 us,
* idle 23.5 to 24.5 us, then forward held on from 24.5 to 27.5 us, the same plan on both wells
Vclock clock 0 PULSE(0 1 13u 200p 200p 49.8n 100n)
Vwin_fwd win_fwd 0 PWL(0 0 12.99u 0 12.9902u 1 19.39u 1 19.3902u 0 22.49u 0 22.4902u 1 23.49u 1 23.4902u 0)
Vwin_rev win_rev 0 PWL(0 0 19.49u 0 19.4902u 1 22.29u 1 22.2902u 0)
Vwin_fine win_fine 0 PWL(0 0 22.49u 0 22.4902u 1 23.49u 1 23.4902u 0)
Vwin_hold win_hold 0 PWL(0 0 24.5u 0 24.5002u 1 27.5u 1 27.5002u 0)
Bforward forward_source 0 V = {vdd} * max(v(clock) * v(win_fwd), v(win_hold))
Breverse reverse_source 0 V = {vdd} * v(clock) * v(win_rev)
Bfine fine_source 0 V = {vdd} * v(win_fine)
Rpw_up forward_source pw_up 1k
Rpw_dn reverse_source pw_dn 1k
Rnw_dn forward_source nw_dn 1k
Rnw_up reverse_source nw_up 1k
Rfine fine_source fine 1k

* reference, drivers and the domain load
Xref vdd_reference 0 imon idrvp idrvn krebb_ref
Vbias_p idrvp ibias_p 0
Vbias_n idrvn ibias_n 0
Xdrive_p pw_up pw_dn fine en vpw lim_p ibias_p vdd_driver 0 krebb_wdrv_p
Xdrive_n nw_up nw_dn fine en vnw lim_n ibias_n vdd_driver 0 krebb_wdrv_n
Xdomain vpw vnw vdd 0 krebb_domain
Clim_p lim_p 0 5f
Clim_n lim_n 0 5f

.options method=gear
.tran 0.5n 28u 0 2n uic

.control
save vdd vpw vnw lim_p lim_n i(Vdriver) i(Vreference) i(Vbias_p) i(Vbias_n) xdrive_p.ref xdrive_n.ref
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let dist_p = v(vpw)
let dist_n = v(vdd) - v(vnw)
let power = v(vdd) * (i(Vdriver) + i(Vreference))
let driver_power = v(vdd) * (i(Vdriver) + i(Vbias_p) + i(Vbias_n))
let ref_p = v(xdrive_p.ref)
let ref_n = v(vdd) - v(xdrive_n.ref)

* Every measure below is reached only when its event exists, because a failed measure
* voids the run. A figure whose event is missing prints -1.

* clamp during the ramp and before EN
meas tran ramp_p_max max dist_p from=0 to=12u
meas tran ramp_p_min min dist_p from=0 to=12u
meas tran ramp_n_max max dist_n from=0 to=12u
meas tran ramp_n_min min dist_n from=0 to=12u
let ramp_clamp_ok = (ramp_p_max lt 0.05) and (ramp_p_min gt -0.05) and (ramp_n_max lt 0.05) and (ramp_n_min gt -0.05)
echo "ramp_clamp_ok = $&ramp_clamp_ok"

* coarse forward step, the first pulse that starts above 0.2 V of bias
meas tran train_p_max max dist_p from=12.5u to=19.4u
meas tran train_n_max max dist_n from=12.5u to=19.4u
let step_p_mv = -1
let step_n_mv = -1
if train_p_max > 0.25
  meas tran cross_p when dist_p=0.2 rise=1 from=12.5u
  let start_p = 13u + 100n * ceil((cross_p - 13u) / 100n)
  let before_p = start_p - 2n
  let after_p = start_p + 95n
  meas tran v0_p find dist_p at=$&before_p
  meas tran v1_p find dist_p at=$&after_p
  let step_p_mv = 1000 * (v1_p - v0_p)
end
if train_n_max > 0.25
  meas tran cross_n when dist_n=0.2 rise=1 from=12.5u
  let start_n = 13u + 100n * ceil((cross_n - 13u) / 100n)
  let before_n = start_n - 2n
  let after_n = start_n + 95n
  meas tran v0_n find dist_n at=$&before_n
  meas tran v1_n find dist_n at=$&after_n
  let step_n_mv = 1000 * (v1_n - v0_n)
end
echo "step_p_mv = $&step_p_mv"
echo "step_n_mv = $&step_n_mv"

* limit: bias when LIM first rises in the forward train
meas tran lim_p_max max v(lim_p) from=12.5u to=19.4u
meas tran lim_n_max max v(lim_n) from=12.5u to=19.4u
let lim_p_v = -1
let lim_n_v = -1
if lim_p_max > vh
  meas tran lim_time_p when v(lim_p)=$&vh rise=1 from=12.5u
  meas tran lim_at_p find dist_p at=$&lim_time_p
  let lim_p_v = lim_at_p
end
if lim_n_max > vh
  meas tran lim_time_n when v(lim_n)=$&vh rise=1 from=12.5u
  meas tran lim_at_n find dist_n at=$&lim_time_n
  let lim_n_v = lim_at_n
end
echo "lim_p_v = $&lim_p_v"
echo "lim_n_v = $&lim_n_v"

* coarse reverse step, the first pulse that starts below 0.3 V of bias
meas tran rev_p_min min dist_p from=19.45u to=22.2u
meas tran rev_n_min min dist_n from=19.45u to=22.2u
meas tran rev_p_top max dist_p from=19.45u to=19.5u
meas tran rev_n_top max dist_n from=19.45u to=19.5u
let rev_p_mv = -1
let rev_n_mv = -1
if (rev_p_top > 0.3) and (rev_p_min < 0.295)
  meas tran rcross_p when dist_p=0.3 fall=1 from=19.45u
  let rstart_p = 19.5u + 100n * ceil((rcross_p - 19.5u) / 100n)
  let rbefore_p = rstart_p - 2n
  let rafter_p = rstart_p + 95n
  meas tran r0_p find dist_p at=$&rbefore_p
  meas tran r1_p find dist_p at=$&rafter_p
  let rev_p_mv = (rstart_p lt 22.2u) ? 1000 * (r0_p - r1_p) : -1
end
if (rev_n_top > 0.3) and (rev_n_min < 0.295)
  meas tran rcross_n when dist_n=0.3 fall=1 from=19.45u
  let rstart_n = 19.5u + 100n * ceil((rcross_n - 19.5u) / 100n)
  let rbefore_n = rstart_n - 2n
  let rafter_n = rstart_n + 95n
  meas tran r0_n find dist_n at=$&rbefore_n
  meas tran r1_n find dist_n at=$&rafter_n
  let rev_n_mv = (rstart_n lt 22.2u) ? 1000 * (r0_n - r1_n) : -1
end
echo "rev_p_mv = $&rev_p_mv"
echo "rev_n_mv = $&rev_n_mv"

* fine forward step, the third of the fine train
meas tran f0_p find dist_p at=22.698u
meas tran f1_p find dist_p at=22.795u
meas tran f0_n find dist_n at=22.698u
meas tran f1_n find dist_n at=22.795u
let fine_p_mv = 1000 * (f1_p - f0_p)
let fine_n_mv = 1000 * (f1_n - f0_n)
echo "fine_p_mv = $&fine_p_mv"
echo "fine_n_mv = $&fine_n_mv"

* forward pump held on, where LIM rises and the peak after the cut
meas tran held_lim_p_max max v(lim_p) from=24.5u to=28u
meas tran held_lim_n_max max v(lim_n) from=24.5u to=28u
let lim_held_p_v = -1
let lim_held_n_v = -1
if held_lim_p_max > vh
  meas tran lim_held_time_p when v(lim_p)=$&vh rise=1 from=24.5u
  meas tran lim_held_at_p find dist_p at=$&lim_held_time_p
  let lim_held_p_v = lim_held_at_p
end
if held_lim_n_max > vh
  meas tran lim_held_time_n when v(lim_n)=$&vh rise=1 from=24.5u
  meas tran lim_held_at_n find dist_n at=$&lim_held_time_n
  let lim_held_n_v = lim_held_at_n
end
echo "lim_held_p_v = $&lim_held_p_v"
echo "lim_held_n_v = $&lim_held_n_v"
meas tran held_p_max_v max dist_p from=24.5u to=28u
meas tran held_n_max_v max dist_n from=24.5u to=28u
echo "held_p_max_v = $&held_p_max_v"
echo "held_n_max_v = $&held_n_max_v"

* idle with EN high, between the fine train and the held pump
* The drivers' share counts the unit that each takes from krebb_ref.
meas tran ref_p_v avg ref_p from=23.7u to=24.4u
meas tran ref_n_v avg ref_n from=23.7u to=24.4u
echo "ref_p_v = $&ref_p_v"
echo "ref_n_v = $&ref_n_v"
meas tran idle_w avg power from=23.7u to=24.4u
meas tran driver_idle_w avg driver_power from=23.7u to=24.4u
let idle_uw = 1e6 * idle_w
let driver_idle_uw = 1e6 * driver_idle_w
echo "idle_uw = $&idle_uw"
echo "driver_idle_uw = $&driver_idle_uw"

* unit from krebb_ref into each driver, which sets both the steps and the limit tap
meas tran bias_p_a avg i(Vbias_p) from=23.7u to=24.4u
meas tran bias_n_a avg i(Vbias_n) from=23.7u to=24.4u
let ibias_p_na = 1e9 * bias_p_a
let ibias_n_na = 1e9 * bias_n_a
echo "ibias_p_na = $&ibias_p_na"
echo "ibias_n_na = $&ibias_n_na"
.endc
.end
