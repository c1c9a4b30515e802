krebb limits of use: EN toggled while locked, an unreachable capture edge, and LAUNCH lost for 4 us
.include $ROOT/cells/krebb.spice
.include $ROOT/tb/domain.spice
.model krebb_ctrl_cosim d_cosim(simulation="$ROOT/build/ctrl/krebb_ctrl_cosim.so" delay=250p)

* run 1 (D0) and run 2 differ only in these
.param tramp=1u ten=50u tcap=0 tcap2=0 tfar=1 tback=1 tstop=1 tresume=1 toff=1 ton=1
.param period=100n

* supplies: the IP's own, and the domain's on the same waveform
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDOM vdom 0 pwl(0 0 {tramp} {vdd})
VSS vss 0 0

* LAUNCH, 50 ohm and 200 ps edges, lost (held low) from tstop to tresume, both in a low phase
VLRAW lraw 0 pulse(0 {vdd} {period} 200p 200p {0.5*period-200p} {period})
BLSRC lsrc 0 v = v(lraw) * (1 - u(time - tstop) * u(tresume - time))
RL lsrc launch 50

* CAPTURE at tcap after LAUNCH, at tcap2 (out of reach) from tfar to tback
VCRAW1 craw1 0 pulse(0 {vdd} {period+tcap} 200p 200p {0.5*period-200p} {period})
VCRAW2 craw2 0 pulse(0 {vdd} {period+tcap2} 200p 200p {0.5*period-200p} {period})
BCSRC csrc 0 v = v(craw1) + (v(craw2) - v(craw1)) * u(time - tfar) * u(tback - time)
RC csrc capture 50

* EN after the supply has settled, low from toff to ton
VEN ensrc 0 pwl(0 0 {ten} 0 {ten+200p} {vdd} {toff} {vdd} {toff+200p} 0 {ton} 0 {ton+200p} {vdd})
REN ensrc en 50

XDUT vdd vss vdd launch capture en vpw vnw lock krebb
XDOM vpw vnw vdom vss krebb_domain

.control
save v(vdd) v(vpw) v(vnw) v(lock) v(launch) v(en) v(xdut.cap) v(xdut.rep) v(xdut.lim_p) v(xdut.lim_n)

* run 1: EN low, CAPTURE aligned with LAUNCH; D0 between the arbiter inputs
tran 1n 2.2u uic
let vh = 0.5*vecmax(v(vdd))
meas tran d0_raw trig v(xdut.cap) val=$&vh td=1.5u rise=1 targ v(xdut.rep) val=$&vh td=1.5u rise=1
let d0_ns = d0_raw*1e9
echo "d0_ns = $&d0_ns"

* run 2 timing; vectors do not survive the next analysis, so its inputs travel as variables
let tcap_s = 0.94*d0_raw
let tcap2_s = 0.70*d0_raw
set tcap_val = "$&tcap_s"
set tcap2_val = "$&tcap2_s"
alterparam tramp = 2u
alterparam ten = 3u
alterparam tcap = $tcap_val
alterparam tcap2 = $tcap2_val
alterparam toff = 12u
alterparam ton = 13u
alterparam tfar = 20.07u
alterparam tback = 28.07u
alterparam tstop = 36.07u
alterparam tresume = 40.07u
reset
tran 1n 60u uic

let tcap_s = $tcap_val
let vsup = vecmax(v(vdd))
let vh = 0.5*vsup
let nwdrop = v(vdd) - v(vnw)

* Every time below is measured into a preset name, so that an event that never comes reads -1.

* first lock after EN
let lock_first = -1
meas tran lock_first when v(lock)=$&vh rise=1 td=3u
let lock_first_us = (lock_first gt 0) ? (lock_first - 3u)*1e6 : -1
echo "lock_first_us = $&lock_first_us"

* EN low for 1 us: LOCK falls, both wells clamp to their rails, and the loop locks again
meas tran lock_en_low max v(lock) from=12.05u to=13u
let lock_drops_at_en = lock_en_low lt vh
echo "lock_drops_at_en = $&lock_drops_at_en"
let clamp_pw = -1
let clamp_nw = -1
meas tran clamp_pw when v(vpw)=0.01 fall=1 td=12u
meas tran clamp_nw when nwdrop=0.01 fall=1 td=12u
let clamp_us = (clamp_pw gt 0) and (clamp_nw gt 0) ? (max(clamp_pw, clamp_nw) - 12u)*1e6 : -1
echo "clamp_us = $&clamp_us"
let relock_en = -1
meas tran relock_en when v(lock)=$&vh rise=1 td=13u
let relock_en_us = (relock_en gt 0) ? (relock_en - 13u)*1e6 : -1
echo "relock_en_us = $&relock_en_us"

* capture edge out of reach for 8 us: both wells run to their limits and LOCK falls
meas tran far_pw_max max v(vpw) from=20.07u to=28.07u
meas tran far_nw_max max nwdrop from=20.07u to=28.07u
echo "far_pw_max_v = $&far_pw_max"
echo "far_nw_max_v = $&far_nw_max"
meas tran far_limp max v(xdut.lim_p) from=20.07u to=28.07u
meas tran far_limn max v(xdut.lim_n) from=20.07u to=28.07u
let far_lim_both = (far_limp gt vh) and (far_limn gt vh)
echo "far_lim_both = $&far_lim_both"
let lock_lost = -1
meas tran lock_lost when v(lock)=$&vh fall=1 td=20.07u
let lock_lost_us = (lock_lost gt 0) and (lock_lost lt 28.07u) ? (lock_lost - 20.07u)*1e6 : -1
echo "lock_lost_us = $&lock_lost_us"
let relock_far = -1
meas tran relock_far when v(lock)=$&vh rise=1 td=28.07u
let relock_far_us = (relock_far gt 0) ? (relock_far - 28.07u)*1e6 : -1
echo "relock_far_us = $&relock_far_us"

* LAUNCH lost for 4 us: whatever pump was on stays on, held inside the limits, then the loop locks again
meas tran stop_pw_max max v(vpw) from=36.07u to=40.07u
meas tran stop_nw_max max nwdrop from=36.07u to=40.07u
echo "stop_pw_max_v = $&stop_pw_max"
echo "stop_nw_max_v = $&stop_nw_max"
let stop_fall = -1
let stop_relock = -1
meas tran stop_fall when v(lock)=$&vh fall=1 td=40.07u
meas tran stop_relock when v(lock)=$&vh rise=1 td=40.07u
let stop_lock_lost_us = (stop_fall gt 0) ? (stop_fall - 40.07u)*1e6 : -1
let stop_relock_us = (stop_relock gt 0) ? (stop_relock - 40.07u)*1e6 : -1
echo "stop_lock_lost_us = $&stop_lock_lost_us"
echo "stop_relock_us = $&stop_relock_us"
meas tran lock_after max v(lock) from=58u to=60u
let locked_at_end = lock_after gt vh
echo "locked_at_end = $&locked_at_end"

* whole-run well range after EN
meas tran pw_max max v(vpw) from=3u to=60u
meas tran nw_max max nwdrop from=3u to=60u
echo "pw_max_v = $&pw_max"
echo "nw_max_v = $&nw_max"

* one row a cycle for the plot: time, VPW, VDD - VNW, LOCK, REP - CAP (none while LAUNCH is lost)
echo "# capture_target_s $&tcap_s" > loop_cycles.txt
echo "# time_s vpw_v vnw_drop_v lock_v rep_minus_cap_s" >> loop_cycles.txt
let tk = 3u + 5n
while tk lt 59.9u
  meas tran vpw_k find v(vpw) at=$&tk
  meas tran vnw_k find nwdrop at=$&tk
  meas tran lock_k find v(lock) at=$&tk
  let err_k = 1
  meas tran err_k trig v(xdut.cap) val=$&vh td=$&tk rise=1 targ v(xdut.rep) val=$&vh td=$&tk rise=1
  if abs(err_k) lt 1u
    echo "$&tk $&vpw_k $&vnw_k $&lock_k $&err_k" >> loop_cycles.txt
  end
  let tk = tk + 100n
end
.endc
.end
