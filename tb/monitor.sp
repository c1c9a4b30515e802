krebb monitor: line delays, well selectivity and flip point of krebb_core
.param vpw_set=0.25 vnw_set=0.25

* supply and held wells
Vdd vdd 0 {vdd}
Vpw pw_src 0 {vpw_set}
Rpw pw_src vpw 1k
Cpw vpw 0 100p
Vnw nw_src vdd {-vnw_set}
Rnw nw_src vnw 1k
Cnw vnw vdd 100p

* MON_GO as the controller bridge drives it
Vgo go_src 0 pulse(0 {vdd} 200n 200p 200p 80u 100u)
Rgo go_src mon_go 1k

Xref vdd 0 imon idrvp idrvn krebb_ref
Xcore mon_go mon_nslow mon_done imon vdd 0 vpw vnw krebb_core

.control
save v(vdd) v(xcore.go) v(xcore.nout) v(xcore.pout)

* Every launch starts a new plot, so results are carried between runs in shell variables.
* A line that never arrives leaves its delay at -1.

* balance point
* The lines take microseconds at low supply, so every run gets the long window once the
* short one has missed a line here.
set tstep = 0.2n
set tstop = 2.5u
tran $tstep $tstop
let vh = 0.5*v(vdd)[0]
meas tran nout_peak max v(xcore.nout)
meas tran pout_peak max v(xcore.pout)
if nout_peak lt vh or pout_peak lt vh
  set tstep = 2n
  set tstop = 60u
  reset
  tran $tstep $tstop
  let vh = 0.5*v(vdd)[0]
  let tn = -1
  let tp = -1
  meas tran tn trig v(xcore.go) val=$&vh rise=1 targ v(xcore.nout) val=$&vh rise=1
  meas tran tp trig v(xcore.go) val=$&vh rise=1 targ v(xcore.pout) val=$&vh rise=1
else
  let tn = -1
  let tp = -1
  meas tran tn trig v(xcore.go) val=$&vh rise=1 targ v(xcore.nout) val=$&vh rise=1
  meas tran tp trig v(xcore.go) val=$&vh rise=1 targ v(xcore.pout) val=$&vh rise=1
end
set tn_base = "$&tn"
set tp_base = "$&tp"

* VPW 10 mV forward
alterparam vpw_set=0.26
reset
tran $tstep $tstop
let vh = 0.5*v(vdd)[0]
let tn = -1
let tp = -1
meas tran tn trig v(xcore.go) val=$&vh rise=1 targ v(xcore.nout) val=$&vh rise=1
meas tran tp trig v(xcore.go) val=$&vh rise=1 targ v(xcore.pout) val=$&vh rise=1
set tn_pw = "$&tn"
set tp_pw = "$&tp"

* VNW 10 mV forward
alterparam vpw_set=0.25
alterparam vnw_set=0.26
reset
tran $tstep $tstop
let vh = 0.5*v(vdd)[0]
let tn = -1
let tp = -1
meas tran tn trig v(xcore.go) val=$&vh rise=1 targ v(xcore.nout) val=$&vh rise=1
meas tran tp trig v(xcore.go) val=$&vh rise=1 targ v(xcore.pout) val=$&vh rise=1
set tn_nw = "$&tn"
set tp_nw = "$&tp"

* flip point: bisect VPW with VNW back at its balance value
alterparam vnw_set=0.25
set low = 0
set high = 0.5
repeat 9
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam vpw_set=$mid
  reset
  tran $tstep $tstop
  let vh = 0.5*v(vdd)[0]
  let tn = -1
  let tp = -1
  meas tran tn trig v(xcore.go) val=$&vh rise=1 targ v(xcore.nout) val=$&vh rise=1
  meas tran tp trig v(xcore.go) val=$&vh rise=1 targ v(xcore.pout) val=$&vh rise=1
  let nslow = (tn lt 0) or ((tp gt 0) and (tn gt tp))
  if nslow
    set low = "$mid"
  else
    set high = "$mid"
  end
end

* delay at the flip point
let flip = ($low + $high)/2
set flip = "$&flip"
alterparam vpw_set=$flip
reset
tran $tstep $tstop
let vh = 0.5*v(vdd)[0]
let tn = -1
let tp = -1
meas tran tn trig v(xcore.go) val=$&vh rise=1 targ v(xcore.nout) val=$&vh rise=1
meas tran tp trig v(xcore.go) val=$&vh rise=1 targ v(xcore.pout) val=$&vh rise=1

* figures, each guarded against a missing delay
let flip_vpw_v = $flip
let t_bal_ns = 1e6
if tn gt 0 and tp gt 0
  let t_bal_ns = 1e9*(tn + tp)/2
end
let tn_ns = 1e9*$tn_base
let tp_ns = 1e9*$tp_base
let sel_n = -1
let sel_p = -1
if ($tn_base gt 0) and ($tp_base gt 0) and ($tn_pw gt 0) and ($tp_pw gt 0) and ($tn_nw gt 0) and ($tp_nw gt 0)
  let sel_n = abs(ln($tn_pw/$tn_base))/abs(ln($tn_nw/$tn_base))
  let sel_p = abs(ln($tp_nw/$tp_base))/abs(ln($tp_pw/$tp_base))
end
echo "tn_ns = $&tn_ns"
echo "tp_ns = $&tp_ns"
echo "sel_n = $&sel_n"
echo "sel_p = $&sel_p"
* A bisection that ends at either end of its range found no flip point there.
let in_range = ($low gt 0.001) and ($high lt 0.499)
if in_range
  echo "flip_vpw_v = $&flip_vpw_v"
  echo "t_bal_ns = $&t_bal_ns"
else
  echo "note: the lines do not flip for VPW from 0 to 0.5 V, so flip_vpw_v and t_bal_ns are not printed"
end
.endc
.end
