krebb loop: unbiased replica delay, then lock from power-up, forced limit and lost LAUNCH
.include $ROOT/cells/krebb.spice
.include $ROOT/tb/domain.spice
.model krebb_ctrl_cosim d_cosim(simulation="$ROOT/build/ctrl/krebb_ctrl_cosim.so" delay=250p)

* run 1 (D0) and run 2 (the loop) differ only in these
.param tramp=1u ten=50u tcap=0 tmove=1 tcap2=0 tarm=1
.param period=100n

* supplies: the IP's own, and the domain's on the same waveform
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDOM vdom 0 pwl(0 0 {tramp} {vdd})
VSS vss 0 0

* LAUNCH, 50 ohm and 200 ps edges; held low from the first forward common step after tarm.
* A well already at its limit takes no pump in that step, so its LIM stands in for the pump, and
* at least one pump must be on, which holds only in a low phase.
VLRAW lraw 0 pulse(0 {vdd} {period} 200p 200p {0.5*period-200p} {period})
BLSRC lsrc 0 v = (time < tarm) ? v(lraw) :
+ v(lraw) * (1 - u(v(xdut.pw_up) + v(xdut.lim_p) - 0.5*{vdd}) * u(v(xdut.nw_dn) + v(xdut.lim_n) - 0.5*{vdd})
+ * u(v(xdut.pw_up) + v(xdut.nw_dn) - 0.5*{vdd}))
RL lsrc launch 50

* CAPTURE at tcap after LAUNCH, moved to tcap2 at tmove (a low phase of both)
VCRAW1 craw1 0 pulse(0 {vdd} {period+tcap} 200p 200p {0.5*period-200p} {period})
VCRAW2 craw2 0 pulse(0 {vdd} {period+tcap2} 200p 200p {0.5*period-200p} {period})
BCSRC csrc 0 v = (time < tmove) ? v(craw1) : v(craw2)
RC csrc capture 50

* EN after the supply has settled
VEN ensrc 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
REN ensrc en 50

XDUT vdd vss vdd launch capture en vpw vnw lock krebb
XDOM vpw vnw vdom vss krebb_domain

.control
save v(vdd) i(vdd) v(vpw) v(vnw) v(lock) v(launch) v(xdut.cap) v(xdut.rep)
+ v(xdut.mon_go) v(xdut.xcore.nout) v(xdut.xcore.pout) v(xdut.pw_up) v(xdut.nw_dn)
+ v(xdut.lim_p) v(xdut.lim_n)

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
alterparam tramp = 10u
alterparam ten = 11u
alterparam tcap = $tcap_val
alterparam tcap2 = $tcap2_val
alterparam tmove = 33.07u
alterparam tarm = 35u
reset
tran 1n 39.5u uic

let tcap_s = $tcap_val
let ten_s = 11u
let tw0 = 29u
let tw1 = 33u
let tend = 39.5u
let vsup = vecmax(v(vdd))
let vh = 0.5*vsup

* lock held over the locked window
meas tran lock_min min v(lock) from=$&tw0 to=$&tw1
let locked = lock_min gt vh
echo "locked = $&locked"

* lock error: REP against CAP at the arbiter, over the locked window; it means nothing without lock
if locked
  let ncyc = 20
  let acc = 0
  let k = 0
  while k lt ncyc
    let tk = tw0 + k*200n
    meas tran dtk trig v(xdut.cap) val=$&vh td=$&tk rise=1 targ v(xdut.rep) val=$&vh td=$&tk rise=1
    let acc = acc + dtk
    let k = k + 1
  end
  let lock_err_pct = 100*(acc/ncyc)/tcap_s
  echo "lock_err_pct = $&lock_err_pct"
else
  echo "note: no lock over the window, so lock_err_pct and settle_us are not printed"
end

* monitor balance over the locked window: each MON_GO launch to both line outputs; after lock only
let nmon = 0
let accn = 0
let accp = 0
let tcur = tw0
let tries = 0
* A failed measure keeps no value here, so each starts from a value that ends or skips the step.
while tries lt 100
  let tries = tries + 1
  let tgo = 1
  meas tran tgo when v(xdut.mon_go)=$&vh rise=1 td=$&tcur
  if tgo gt tw1
    break
  end
  let tn_k = -1
  let tp_k = -1
  meas tran tn_k trig v(xdut.mon_go) val=$&vh td=$&tcur rise=1 targ v(xdut.xcore.nout) val=$&vh td=$&tgo rise=1
  meas tran tp_k trig v(xdut.mon_go) val=$&vh td=$&tcur rise=1 targ v(xdut.xcore.pout) val=$&vh td=$&tgo rise=1
  if (tn_k gt 0) and (tp_k gt 0)
    let accn = accn + tn_k
    let accp = accp + tp_k
    let nmon = nmon + 1
  end
  let tcur = tgo + 10n
end
let mon_runs = nmon
echo "mon_runs = $&mon_runs"
let mon_ok = (nmon gt 0) and locked
if mon_ok
  let mon_diff_pct = 200*(accn - accp)/(accn + accp)
  echo "mon_diff_pct = $&mon_diff_pct"
  let tmon_ns = 0.5e9*(accn + accp)/nmon
  echo "tmon_ns = $&tmon_ns"
else
  echo "note: no lock, or no monitor run finished, over the window, so mon_diff_pct is not printed"
end

* settling: the later well to 90% of its locked value
meas tran vpw_final avg v(vpw) from=$&tw0 to=$&tw1
meas tran vnw_final avg v(vnw) from=$&tw0 to=$&tw1
let vpw_lock_v = vpw_final
let vnw_lock_v = vsup - vnw_final
echo "vpw_lock_v = $&vpw_lock_v"
echo "vnw_lock_v = $&vnw_lock_v"
if locked
  let vpw90 = 0.9*vpw_final
  let vnw90 = vsup - 0.9*(vsup - vnw_final)
  meas tran tpw90 when v(vpw)=$&vpw90 rise=1 td=$&ten_s
  meas tran tnw90 when v(vnw)=$&vnw90 fall=1 td=$&ten_s
  let settle_us = (tpw90 gt tnw90) ? tpw90 - ten_s : tnw90 - ten_s
  let settle_us = settle_us*1e6
  echo "settle_us = $&settle_us"
end

* well range from EN to the end, and the supply-ramp lag before EN
let nwdrop = v(vdd) - v(vnw)
meas tran pwell_max_v max v(vpw) from=$&ten_s to=$&tend
meas tran nwell_max_v max nwdrop from=$&ten_s to=$&tend
meas tran ramp_lag_v max nwdrop from=0 to=$&ten_s
echo "pwell_max_v = $&pwell_max_v"
echo "nwell_max_v = $&nwell_max_v"
echo "ramp_lag_v = $&ramp_lag_v"

* LAUNCH held low from a forward common step: both limits must have asserted
meas tran tstop when v(launch)=$&vh fall=last
let stop_held_us = (tend - tstop)*1e6
echo "stop_held_us = $&stop_held_us"
meas tran limp_max max v(xdut.lim_p) from=$&tstop to=$&tend
meas tran limn_max max v(xdut.lim_n) from=$&tstop to=$&tend
let lim_both = (limp_max gt vh) and (limn_max gt vh)
echo "lim_both = $&lim_both"

* one row a cycle from EN to the stop, for the loop plot: time, VPW, VDD - VNW, LOCK, REP - CAP
echo "# capture_target_s $&tcap_s" > loop_cycles.txt
echo "# time_s vpw_v vnw_drop_v lock_v rep_minus_cap_s" >> loop_cycles.txt
let tk = ten_s + 5n
while tk lt tstop - 100n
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

* analog power while locked
meas tran idd avg i(vdd) from=$&tw0 to=$&tw1
let power_uw = -idd*vsup*1e6
echo "power_uw = $&power_uw"
.endc
.end
