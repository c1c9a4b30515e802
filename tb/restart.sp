krebb restart: the loop locks again after a supply interruption of 10 us
.include $ROOT/cells/krebb.spice
.include $ROOT/tb/domain.spice
.model krebb_ctrl_cosim d_cosim(simulation="$ROOT/build/ctrl/krebb_ctrl_cosim.so" delay=250p)

* run 1 (D0) and run 2 (the restart) differ only in these
.param tramp=1u ten=50u toff=60u tcap=0
.param period=100n

* supplies: down in 1 us at toff, off for 10 us, back in 2 us; the domain on the same waveform
VDD vdd 0 pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+1u} 0 {toff+11u} 0 {toff+13u} {vdd})
VDOM vdom 0 pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+1u} 0 {toff+11u} 0 {toff+13u} {vdd})
VSS vss 0 0

* LAUNCH and CAPTURE, 50 ohm and 200 ps edges, running through the interruption
VLSRC lsrc 0 pulse(0 {vdd} {period} 200p 200p {0.5*period-200p} {period})
RL lsrc launch 50
VCSRC csrc 0 pulse(0 {vdd} {period+tcap} 200p 200p {0.5*period-200p} {period})
RC csrc capture 50

* EN: down with the supply, up again 1 us after it is back
VEN ensrc 0 pwl(0 0 {ten} 0 {ten+200p} {vdd} {toff} {vdd} {toff+1u} 0 {toff+14u} 0 {toff+14u+200p} {vdd})
REN ensrc en 1k

XDUT vdd vss vdd launch capture en vpw vnw lock krebb
XDOM vpw vnw vdom vss krebb_domain

.control
save v(vdd) v(vpw) v(vnw) v(lock) v(xdut.cap) v(xdut.rep) v(xdut.xref.bias_p)

* run 1: EN low, CAPTURE aligned with LAUNCH; D0 between the arbiter inputs
tran 1n 2.2u uic
let vh = 0.5*vecmax(v(vdd))
meas tran d0_raw trig v(xdut.cap) val=$&vh td=1.5u rise=1 targ v(xdut.rep) val=$&vh td=1.5u rise=1
let d0_ns = d0_raw*1e9
echo "d0_ns = $&d0_ns"

* run 2: lock, interruption at 15 us, VDD back at 28 us, EN again at 29 us
let tcap_s = 0.94*d0_raw
set tcap_val = "$&tcap_s"
alterparam tramp = 2u
alterparam ten = 3u
alterparam toff = 15u
alterparam tcap = $tcap_val
reset
tran 1n 49u uic

let tback = 28u
let ten2 = 29u
let tw0 = 45u
let tend = 49u
let vsup = vecmax(v(vdd))
let vh = 0.5*vsup

* first lock
meas tran first_min min v(lock) from=11u to=15u
let locked_first = first_min gt vh
echo "locked_first = $&locked_first"

* lock after the restart
meas tran lock_min min v(lock) from=$&tw0 to=$&tend
let locked = lock_min gt vh
echo "locked = $&locked"

* wells at the end
meas tran vpw_end avg v(vpw) from=$&tw0 to=$&tend
meas tran vnw_end avg v(vnw) from=$&tw0 to=$&tend
let vpw_end_v = vpw_end
let vnw_end_v = vsup - vnw_end
echo "vpw_end_v = $&vpw_end_v"
echo "vnw_end_v = $&vnw_end_v"

* LOCK after the second EN
* relock and ref_back find nothing when the loop or the reference does not come back, so each
* starts from -1.
let relock = -1
meas tran relock when v(lock)=$&vh rise=1 td=$&ten2
let relock_us = (relock gt 0) ? 1e6*(relock - ten2) : -1
echo "relock_us = $&relock_us"

* reference restart
* IDRVP has no ammeter in the top cell, so the gate of the driver unit's mirror (bias_p) stands in
* for its current. It is timed from VDD back to the last point more than 2 mV off its final value.
* A reference that does not start leaves bias_p drifting, and its last crossing then falls inside
* the final window, so that case reads -1 too.
meas tran bias_end avg v(xdut.xref.bias_p) from=$&tw0 to=$&tend
let bias_off = abs(v(xdut.xref.bias_p) - bias_end)
let ref_back = -1
meas tran ref_back when bias_off=0.002 fall=last from=$&tback to=$&tend
let ref_back_us = (ref_back gt 0) and (ref_back lt tw0) ? 1e6*(ref_back - tback) : -1
echo "ref_back_us = $&ref_back_us"
.endc
.end
