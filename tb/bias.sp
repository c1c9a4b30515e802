krebb bias: divider voltages, supply shift and power of krebb_monbias, and the line delays at 1.4 V
.param vpw_bal=0.25 vnw_bal=0.25

* bias alone, swept from 1.4 V to 1.8 V with its wells at the balance point
Vref vref 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vpwb vpw_bias 0 {vpw_bal}
Vnwb vnw_bias vdd_bias {-vnw_bal}
Xbias vbn vbp vdd_bias 0 vpw_bias vnw_bias krebb_monbias

* core at 1.4 V with held wells
Vlow vdd_low 0 1.4
Vpw pw_src 0 {vpw_bal}
Rpw pw_src vpw 1k
Cpw vpw 0 100p
Vnw nw_src vdd_low {-vnw_bal}
Rnw nw_src vnw 1k
Cnw vnw vdd_low 100p
Vgo go_src 0 pulse(0 1.4 200n 200p 200p 60u 100u)
Rgo go_src mon_go 1k
Xref vdd_low 0 imon idrvp idrvn krebb_ref
Xcore mon_go mon_nslow mon_done imon vdd_low 0 vpw vnw krebb_core

.control
* The bias has no latch or start-up path, so a DC sweep gives its operating points directly.
save v(vdd_bias) v(vref) v(vbn) v(vbp) i(vbias)
dc vbias 1.3 1.9 0.05
let vnom = v(vref)[0]
let drop = v(vdd_bias) - v(vbp)
let supply_current = -i(vbias)
meas dc vbn_v find v(vbn) at=$&vnom
meas dc vbp_drop_v find drop at=$&vnom
meas dc idd find supply_current at=$&vnom
meas dc vbn_low find v(vbn) at=1.4
meas dc vbn_high find v(vbn) at=1.8
meas dc drop_low find drop at=1.4
meas dc drop_high find drop at=1.8
let vbn_shift_mv = 1000*(vbn_high - vbn_low)
let vbp_shift_mv = 1000*(drop_high - drop_low)
let bias_uw = 1e6*idd*vnom
set vbn_v = "$&vbn_v"
set vbp_drop_v = "$&vbp_drop_v"
set vbn_shift_mv = "$&vbn_shift_mv"
set vbp_shift_mv = "$&vbp_shift_mv"
set bias_uw = "$&bias_uw"

* line delays at 1.4 V, one launch
save v(xcore.go) v(xcore.nout) v(xcore.pout)
tran 1n 50u
let tn = -1
let tp = -1
meas tran tn trig v(xcore.go) val=0.7 rise=1 targ v(xcore.nout) val=0.7 rise=1
meas tran tp trig v(xcore.go) val=0.7 rise=1 targ v(xcore.pout) val=0.7 rise=1
let tn_ns = -1
let tp_ns = -1
if tn gt 0
  let tn_ns = 1e9*tn
end
if tp gt 0
  let tp_ns = 1e9*tp
end

echo "vbn_v = $vbn_v"
echo "vbp_drop_v = $vbp_drop_v"
echo "vbn_shift_mv = $vbn_shift_mv"
echo "vbp_shift_mv = $vbp_shift_mv"
echo "bias_uw = $bias_uw"
echo "tn_ns = $&tn_ns"
echo "tp_ns = $&tp_ns"
.endc
.end
