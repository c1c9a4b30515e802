krebb balance: N-line against P-line delay at the fixed tt balance point
.param vpw_bal=0.250 vnw_bal=0.258

* supply and held wells
Vdd vdd 0 {vdd}
Vpw pw_src 0 {vpw_bal}
Rpw pw_src vpw 1k
Cpw vpw 0 100p
Vnw nw_src vdd {-vnw_bal}
Rnw nw_src vnw 1k
Cnw vnw vdd 100p

* MON_GO as the controller bridge drives it
Vgo go_src 0 pulse(0 {vdd} 200n 200p 200p 3u 6u)
Rgo go_src mon_go 1k

Xref vdd 0 imon idrvp idrvn krebb_ref
Xcore mon_go mon_nslow mon_done imon vdd 0 vpw vnw krebb_core

.control
save v(vdd) v(xcore.go) v(xcore.nout) v(xcore.pout)
tran 0.1n 2.5u
let vh = 0.5*v(vdd)[0]
let tn = -1
let tp = -1
meas tran tn trig v(xcore.go) val=$&vh rise=1 targ v(xcore.nout) val=$&vh rise=1
meas tran tp trig v(xcore.go) val=$&vh rise=1 targ v(xcore.pout) val=$&vh rise=1
if tn gt 0 and tp gt 0
  let tn_ns = tn*1e9
  let tp_ns = tp*1e9
  let err_pct = 100*(tn - tp)/((tn + tp)/2)
else
  let tn_ns = -1
  let tp_ns = -1
  let err_pct = 1000
end
echo "tn_ns = $&tn_ns"
echo "tp_ns = $&tp_ns"
echo "err_pct = $&err_pct"
.endc
.end
