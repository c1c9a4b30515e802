krebb bias: settling after a supply ramp, monitor current, power and the balance point against supply

* Bias alone from its own reference, on a supply that ramps from zero in 10 us. Its supply
* current and the reference current into VBN pass through ammeters. krebb_core is drawn, so the
* configuration gives it only as one extracted netlist, and the bias alone comes from its schematic.
.include $ROOT/cells/krebb_monbias.spice
Vramp vdd_ramp 0 pwl(0 0 10u {vdd})
Vbias_supply vdd_ramp vdd_bias 0
Xref_ramp vdd_ramp 0 imon_out idrvp_ramp idrvn_ramp krebb_ref
Vimon imon_out vbn 0
Xbias vbn vbp1 vbp2 vdd_bias 0 krebb_monbias
Xdrvp_ramp idrvp_ramp idrvp_ramp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdrvn_ramp idrvn_ramp idrvn_ramp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* monitor copy on its own supply, held wells through 1 kohm, MON_GO through 1 kohm
.subckt supply_point GO VDD vpw_set=0.25 vnw_set=0.25
Rgo GO MON_GO 1k
Xref VDD 0 IMON IDRVP IDRVN krebb_ref
XCORE MON_GO MON_NSLOW MON_DONE IMON VDD 0 VPW VNW krebb_core
Xdrvp IDRVP IDRVP 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdrvn IDRVN IDRVN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vpw pw_src 0 {vpw_set}
Rpw pw_src VPW 1k
Cpw VPW 0 100p
Vnw nw_src VDD {-vnw_set}
Rnw nw_src VNW 1k
Cnw VNW VDD 100p
Cns MON_NSLOW 0 5f
Cdn MON_DONE 0 5f
.ends

* Monitor pairs at 1.4 V and 1.8 V, VPW at three points about the middle of the range and
* VDD - VNW at 0.25 V. They run in a second transient, in which the ramped bias is held.
Vlow vdd_low 0 1.4
Vhigh vdd_high 0 1.8
Vmonitor_on monitor_on 0 0
Vgo_low go_low_raw 0 pwl(0 0 100n 0 100.2n 1.4 300n 1.4 300.2n 0 400n 0 400.2n 1.4)
Vgo_high go_high_raw 0 pwl(0 0 100n 0 100.2n 1.8 300n 1.8 300.2n 0 400n 0 400.2n 1.8)
Bgo_low go_low 0 V = v(go_low_raw)*v(monitor_on)
Bgo_high go_high 0 V = v(go_high_raw)*v(monitor_on)
Xl0 go_low vdd_low supply_point vpw_set=0.125
Xl1 go_low vdd_low supply_point vpw_set=0.25
Xl2 go_low vdd_low supply_point vpw_set=0.375
Xh0 go_high vdd_high supply_point vpw_set=0.125
Xh1 go_high vdd_high supply_point vpw_set=0.25
Xh2 go_high vdd_high supply_point vpw_set=0.375

* threshold of an N-line-like device against its body, for the shift in mV
Vbody body 0 0
Ibody 0 probe 200n
Xprobe probe probe 0 body sky130_fd_pr__nfet_01v8 W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

.control
save v(vdd_ramp) v(vbn) v(vbp1) v(vbp2) i(vbias_supply) i(vimon) i(vhigh)
foreach p l0 l1 l2 h0 h1 h2
  save v(x{$p}.xcore.go) v(x{$p}.xcore.nout) v(x{$p}.xcore.pout) v(x{$p}.imon) v(x{$p}.xcore.vbp1) v(x{$p}.xcore.vbp2)
end

* settling: the last time after the ramp at which a bias is more than 2 mV off its value at
* 30 us, 20 us after the ramp
tran 10n 30u
let vend = v(vdd_ramp)[length(v(vdd_ramp))-1]
let vbn = v(vbn)
let drop_p1 = v(vdd_ramp) - v(vbp1)
let drop_p2 = v(vdd_ramp) - v(vbp2)
let settle_us = 0
foreach b vbn drop_p1 drop_p2
  let w = {$b}
  let off = abs(w - w[length(w)-1])
  let last = -1
  meas tran last when off=0.002 fall=last from=10u to=30u
  let t_b = 0
  if last gt 0
    let t_b = 1e6*(last - 10u)
  end
  if t_b gt settle_us
    let settle_us = t_b
  end
end
meas tran ibias_avg avg i(vbias_supply) from=28u to=30u
meas tran imon_avg avg i(vimon) from=28u to=30u
let bias_power_uw = 1e6*ibias_avg*vend
let imon_na = 1e9*imon_avg
let vbn_v = v(vbn)[length(v(vbn))-1]
let vbp1_drop_v = drop_p1[length(drop_p1)-1]
let vbp2_drop_v = drop_p2[length(drop_p2)-1]
set settle_us = "$&settle_us"
set bias_power_uw = "$&bias_power_uw"
set imon_na = "$&imon_na"
set vbn_v = "$&vbn_v"
set vbp1_drop_v = "$&vbp1_drop_v"
set vbp2_drop_v = "$&vbp2_drop_v"

* balance against supply, second launch at each supply
alter vmonitor_on dc=1
tran 0.5n 1.2u
let g = vector(6)
let valid = 1
let n = 0
foreach p l0 l1 l2 h0 h1 h2
  let vh = 0.7
  if n ge 3
    let vh = 0.9
  end
  let edge = -1
  meas tran edge trig v(x{$p}.xcore.go) val=$&vh rise=2 targ v(x{$p}.xcore.nout) val=$&vh rise=2
  let tn = edge
  let edge = -1
  meas tran edge trig v(x{$p}.xcore.go) val=$&vh rise=2 targ v(x{$p}.xcore.pout) val=$&vh rise=2
  let tp = edge
  if (tn gt 0) and (tp gt 0)
    let g[n] = ln(tn/tp)
  else
    let valid = 0
  end
  let n = n + 1
end

* line power at 1.8 V: the supply charge of one launch and its reset (one 300 ns period)
* above the idle current, for each of the three copies
meas tran i_idle avg i(vhigh) from=20n to=100n
meas tran i_period avg i(vhigh) from=100n to=400n
let lines_uw = -1e6*1.8*(i_period - i_idle)/3
set lines_uw = "$&lines_uw"

* Kicks: the largest move of each bias during the measured launch at 1.8 V, from its value
* just before it.
let nb = 0
foreach b imon xcore.vbp1 xcore.vbp2
  let w = v(xh1.{$b})
  meas tran before find w at=399n
  meas tran low max w from=400n to=1.2u
  meas tran high min w from=400n to=1.2u
  let k = 1000*abs(low - before)
  if abs(high - before) gt abs(low - before)
    let k = 1000*abs(high - before)
  end
  set kick_$&nb = "$&k"
  let nb = nb + 1
end

* flip VPW at each supply from a parabola through the three points, then the shift as the
* threshold change of the probe between the two body voltages
set shift_found = 0
if valid
  foreach s 0 3
    let a = g[$s]
    let b = g[$s+1]
    let c = g[$s+2]
    let c2 = (a - 2*b + c)/2
    let c1 = (c - a)/2
    let c0 = b
    let u = -c0/c1
    if abs(c2) gt 1e-6
      let disc = c1*c1 - 4*c2*c0
      if disc ge 0
        let u1 = (-c1 + sqrt(disc))/(2*c2)
        let u2 = (-c1 - sqrt(disc))/(2*c2)
        let u = u1
        if abs(u2) lt abs(u1)
          let u = u2
        end
      end
    end
    let inside_$s = abs(u) le 1.2
    let flip_{$s} = 0.25 + 0.125*u
  end
  if inside_0 and inside_3
    set shift_found = 1
    set flip_low_v = "$&flip_0"
    set flip_high_v = "$&flip_3"
    save v(probe)
    alter vbody dc=$flip_low_v
    op
    let vgs_low = v(probe)
    set vgs_low = "$&vgs_low"
    alter vbody dc=$flip_high_v
    op
    let shift_mv = 1000*($vgs_low - v(probe))
    set shift_mv = "$&shift_mv"
  end
end

echo "settle_us = $settle_us"
echo "bias_power_uw = $bias_power_uw"
echo "imon_na = $imon_na"
echo "vbn_v = $vbn_v"
echo "vbp1_drop_v = $vbp1_drop_v"
echo "vbp2_drop_v = $vbp2_drop_v"
echo "lines_uw = $lines_uw"
echo "kick_vbn_mv = $kick_0"
echo "kick_vbp1_mv = $kick_1"
echo "kick_vbp2_mv = $kick_2"
if $shift_found
  echo "flip_low_v = $flip_low_v"
  echo "flip_high_v = $flip_high_v"
  echo "shift_mv = $shift_mv"
else
  echo "note: the pair does not flip for VPW from 0.1 to 0.4 V at both supplies, so shift_mv is not printed"
end
.endc
.end
